seccds conversions over levels and steps

* 24 conversions through 0.9 uF and 2 kohm
.param cblock=0.9u rtissue=2k
.include benches/conv_stimulus.inc
.include benches/harness.inc
.include benches/cells.inc

.save v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(drive) i(vsense)
.tran 0.5u {tstop} 0 1u

.control
set num_threads=1
run
let charge = integ(i(vsense))
linearize v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(drive) charge
set wr_singlescale
wrdata conv.dat v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(drive) charge
.endc
.end
