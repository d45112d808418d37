* bench stimulus, written by benches/stimulus.tcl from mismatch.cases; do not edit
.param tstop=0.00591
vbody body 0 pwl ( 0 0.4 0.00165 0.4 0.001655 1.6 0.00305 1.6 0.003055 0.4 0.00445 0.4 0.004455 1.2)
vstep step 0 pwl ( 0 -0.2 0.00165 -0.2 0.001655 0.2 0.00305 0.2 0.003055 0.2 0.00445 0.2 0.004455 -0.2)
* trigger in units of vdd
vtrig_unit trig_unit 0 pwl ( 0 0 0.00031 0 0.00031005 1 0.000315 1 0.00031505 0 0.00171 0 0.00171005 1 0.001715 1 0.00171505 0 0.00311 0 0.00311005 1 0.003115 1 0.00311505 0 0.00451 0 0.00451005 1 0.004515 1 0.00451505 0)
* charge-balance mode throughout
vzmode_unit zmode_unit 0 0
* window of 10 clocks, bit by bit
vwindow7 w7 0 0
vwindow6 w6 0 0
vwindow5 w5 0 0
vwindow4 w4 0 0
vwindow3 w3 0 {vdd}
vwindow2 w2 0 0
vwindow1 w1 0 {vdd}
vwindow0 w0 0 0
