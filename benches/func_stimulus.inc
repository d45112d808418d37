* bench stimulus, written by benches/stimulus.tcl from func.cases; do not edit
.param tstop=0.00171
vbody body 0 pwl ( 0 0.9)
vstep step 0 pwl ( 0 0.1)
* trigger in units of vdd
vtrig_unit trig_unit 0 pwl ( 0 0 0.00031 0 0.00031005 1 0.000315 1 0.00031505 0)
