* bench stimulus, written by benches/stimulus.tcl from long_window.cases; do not edit
.param tstop=0.02761
vbody body 0 pwl ( 0 0.9 0.0139 0.9 0.013905 0.7)
vstep step 0 pwl ( 0 0.2 0.0139 0.2 0.013905 -0.2)
* trigger in units of vdd
vtrig_unit trig_unit 0 pwl ( 0 0 0.00031 0 0.00031005 1 0.000315 1 0.00031505 0 0.01396 0 0.01396005 1 0.013965 1 0.01396505 0)
* charge-balance mode throughout
vzmode_unit zmode_unit 0 0
* window of 255 clocks, bit by bit
vwindow7 w7 0 {vdd}
vwindow6 w6 0 {vdd}
vwindow5 w5 0 {vdd}
vwindow4 w4 0 {vdd}
vwindow3 w3 0 {vdd}
vwindow2 w2 0 {vdd}
vwindow1 w1 0 {vdd}
vwindow0 w0 0 {vdd}
