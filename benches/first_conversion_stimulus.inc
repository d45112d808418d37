* bench stimulus, written by benches/stimulus.tcl from first_conversion.cases; do not edit
.param tstop=0.02311
vbody body 0 pwl ( 0 0.9 0.02165 0.9 0.021655 0.8)
vstep step 0 pwl ( 0 0.1 0.02165 0.1 0.021655 -0.1)
* trigger in units of vdd
vtrig_unit trig_unit 0 pwl ( 0 0 0.02031 0 0.02031005 1 0.020315 1 0.02031505 0 0.02171 0 0.02171005 1 0.021715 1 0.02171505 0)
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
