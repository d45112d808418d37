seccds input-referred noise estimate

* supply, reference and pin
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 200
vpin pin 0 dc {vref} ac 1
rtissue pin vin 2k
ven en 0 {vdd}

* controls in units of vdd, through the sequencer's output resistance
vphi1a_unit phi1a_unit 0 0
vphi1a_bot_unit phi1a_bot_unit 0 0
vphi1b_unit phi1b_unit 0 0
vphi1b_bot_unit phi1b_bot_unit 0 0
vphi2_unit phi2_unit 0 0
vphi3_unit phi3_unit 0 0
vphi_az_unit phi_az_unit 0 0
vphi_c2_unit phi_c2_unit 0 0
vvalid_unit valid_unit 0 0
bphi1a phi1a_s 0 v = v(phi1a_unit) * {vdd}
bphi1a_bot phi1a_bot_s 0 v = v(phi1a_bot_unit) * {vdd}
bphi1b phi1b_s 0 v = v(phi1b_unit) * {vdd}
bphi1b_bot phi1b_bot_s 0 v = v(phi1b_bot_unit) * {vdd}
bphi2 phi2_s 0 v = v(phi2_unit) * {vdd}
bphi3 phi3_s 0 v = v(phi3_unit) * {vdd}
bphi_az phi_az_s 0 v = v(phi_az_unit) * {vdd}
bphi_c2 phi_c2_s 0 v = v(phi_c2_unit) * {vdd}
bvalid valid_s 0 v = v(valid_unit) * {vdd}
rphi1a phi1a_s phi1a 200
rphi1a_bot phi1a_bot_s phi1a_bot 200
rphi1b phi1b_s phi1b 200
rphi1b_bot phi1b_bot_s phi1b_bot 200
rphi2 phi2_s phi2 200
rphi3 phi3_s phi3 200
rphi_az phi_az_s phi_az 200
rphi_c2 phi_c2_s phi_c2 200
rvalid valid_s valid 200

* ADC sampling capacitor behind its switch
xadc vout vadc valid vdd 0 seccds_tg
xcadc vadc 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

vzmode zmode 0 0
xdut vdd 0 vin vref vout en phi1a phi1a_bot phi1b phi1b_bot phi2 phi3 phi_az phi_c2 zmode seccds
.include benches/cells.inc

* KLU breaks .noise, so the sparse solver is used.
.options sparse

.control
set num_threads=1
* Each network is solved with its switches closed, and the noise that the opening
* switch freezes is integrated from 1 kHz up, because correlated double sampling
* removes what lies below the conversion rate. The weights refer each frozen voltage
* to the input: C1a and C1b directly, C2 at reset by 2 C2/C1 = 1.5, the transfer by
* (C1 + 2 C2)/C1 = 2.5, C3 at reset and the phi3 output by 1/2.4.
* Every result is copied to a variable and its plots are destroyed, so a failed
* noise run leaves no total behind and the next read fails instead of reusing it.
* Each network's integrated contributions go to a file for the breakdown.

* sampling before, across C1a
alter vphi1a_unit dc = 1
alter vphi1a_bot_unit dc = 1
alter vphi_az_unit dc = 1
alter vphi_c2_unit dc = 1
noise v(xdut.xcore.ref_a, xdut.xcore.pin_a) vpin dec 10 1k 10g 1
print all > noise_sample_before.txt
set sample_before = $&onoise_total
echo "network sample_before: $sample_before V rms"
destroy all
alter vphi1a_unit dc = 0
alter vphi1a_bot_unit dc = 0

* sampling after, across C1b
alter vphi1b_unit dc = 1
alter vphi1b_bot_unit dc = 1
noise v(xdut.xcore.ref_b, xdut.xcore.pin_b) vpin dec 10 1k 10g 1
print all > noise_sample_after.txt
set sample_after = $&onoise_total
echo "network sample_after: $sample_after V rms"
destroy all
alter vphi1b_unit dc = 0
alter vphi1b_bot_unit dc = 0

* C2 reset, frozen when Sc2a and Sc2b open
noise v(xdut.xcore.c2_a, xdut.xcore.c2_b) vpin dec 10 1k 10g 1
print all > noise_c2_reset.txt
set c2_reset = $&onoise_total
echo "network c2_reset: $c2_reset V rms"
destroy all
alter vphi_c2_unit dc = 0

* transfer, frozen on C2 when S2a and S2b open
alter vphi2_unit dc = 1
noise v(xdut.xcore.c2_a, xdut.xcore.c2_b) vpin dec 10 1k 10g 1
print all > noise_transfer.txt
set transfer = $&onoise_total
echo "network transfer: $transfer V rms"
destroy all
alter vphi2_unit dc = 0

* C3 reset, frozen when Saz and S3r open
noise v(xdut.s, xdut.xcore.n3) vpin dec 10 1k 10g 1
print all > noise_c3_reset.txt
set c3_reset = $&onoise_total
echo "network c3_reset: $c3_reset V rms"
destroy all
alter vphi_az_unit dc = 0

* amplify, sampled by the ADC
alter vphi3_unit dc = 1
alter vphi_c2_unit dc = 1
alter vvalid_unit dc = 1
noise v(vadc) vpin dec 10 1k 10g 1
print all > noise_amplify.txt
set amplify = $&onoise_total
echo "network amplify: $amplify V rms"
destroy all

let vin_uvrms = sqrt($sample_before^2 + $sample_after^2 + (1.5 * $c2_reset)^2 + (2.5 * $transfer)^2 + ($c3_reset / 2.4)^2 + ($amplify / 2.4)^2) * 1e6
echo "vin_uvrms = $&vin_uvrms"
.endc
.end
