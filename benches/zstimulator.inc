* impedance-mode stimulator, electrode and isolation switch

* STIM and PHASE at a fixed slew
* Each level moves 0 to 1 in 50 ns whichever way it goes, so the current reverses
* 25 ns after PHASE crosses its threshold, on an edge symmetric about that instant.
bzstim_level 0 zstim_level i = 20m * tanh((0.5 * (1 + tanh((v(stim) - {vdd/2}) / {0.05 * vdd})) - v(zstim_level)) / 0.02)
czstim_level zstim_level 0 1n
bzphase_level 0 zphase_level i = 20m * tanh((0.5 * (1 + tanh((v(phase) - {vdd/2}) / {0.05 * vdd})) - v(zphase_level)) / 0.02)
czphase_level zphase_level 0 1n

* probe current, cathodic first, only while the IP's ZMODE is high
* The sink follows STIM less PHASE, so that it stays off while both fall together at
* the probe's end. The compliance is the monitor's own supply. Each output enters
* triode within about 50 mV of its rail and conducts back beyond it, as a MOS
* output stage does, so an open lead holds the pin at a rail.
bzprobe 0 zprobe i = (v(ip_zmode) > {vdd/2}) * 1e-6 * v(zcurrent) * (
+ - max(v(zstim_level) - v(zphase_level), 0) * tanh(v(zprobe) / 15m)
+ + v(zratio) * v(zphase_level) * tanh((v(vdd) - v(zprobe)) / 15m))
vzprobe zprobe zdrive 0

* blocking capacitor, one of two, in series with the tissue resistor
* Both capacitors are shorted while zreset is high, and the choice between them
* changes only then, so every probe starts with the pin at the body level.
szcap_low zdrive zcap_low_top 0 zselect zcap_low_switch
czcap_low zcap_low_top zelectrode {zcap_low}
szcap_high zdrive zcap_high_top zselect 0 zcap_high_switch
czcap_high zcap_high_top zelectrode {zcap_high}
szreset zdrive zelectrode zreset 0 zreset_switch
bztissue zelectrode zbody i = v(zelectrode, zbody) / (1k * v(zresistance))
.model zcap_low_switch sw vt=-0.5 vh=0.1 ron=1m roff=1e12
.model zcap_high_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
.model zreset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* isolation switch, closed while the IP's ZMODE is high
szisolation zdrive vin ip_zmode 0 zisolation
.model zisolation sw vt={vdd/2} vh=0.05 ron=50 roff=1e13
