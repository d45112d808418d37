* whole-circuit conversion run, after the stimulus and its loads
.include benches/harness.inc
.include benches/stimulator.inc
.include benches/cells.inc

.save v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(drive) i(vsense)
.tran 0.5u {tstop} 0 1u

.control
set num_threads=1
run
let charge = integ(i(vsense))
linearize v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(drive) charge
set wr_singlescale
wrdata conversions.dat v(phi1a) v(phi1a_bot) v(phi1b_bot) v(phi3) v(valid) v(vin) v(vadc) v(vref) v(vout) v(drive) charge
.endc
