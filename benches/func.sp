seccds one conversion through the bench stimulator

* +100 mV from 0.9 V through 1.1 uF and 5 kohm
.param cblock=1.1u rtissue=5k
.include benches/func_stimulus.inc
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
wrdata func.dat v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(drive) charge
.endc
.end
