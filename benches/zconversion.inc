* impedance-mode conversion run, after the stimulus
.include benches/harness.inc

* charge-balance stimulator, acting only while the IP's ZMODE is low
* Its own file is wrapped in a subcircuit, so that its STIM can be gated by the mode
* and its isolation switch taken off the pin in the impedance mode.
.subckt balance_stimulator vin stim step body
.include benches/stimulator.inc
.ends balance_stimulator
bbalance_stim balance_stim 0 v = v(ip_zmode) < {vdd/2} ? v(stim) : 0
xbalance balance_pin balance_stim step body balance_stimulator
sbalance balance_pin vin 0 ip_zmode balance_mode
.model balance_mode sw vt={-vdd/2} vh=0.05 ron=1 roff=1e13

.include benches/zstimulator.inc
.include benches/cells.inc

.save v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(xbalance.drive) v(stim) v(phase) v(vdd) i(vzprobe)
.tran 0.5u {tstop} 0 1u

.control
set num_threads=1
run
set wr_singlescale
wrdata conversions.dat v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(xbalance.drive) v(stim) v(phase) v(vdd) i(vzprobe)
.endc
