* bench stimulus, written by benches/stimulus.tcl from conv.cases; do not edit
.param tstop=0.03391
vbody body 0 pwl ( 0 0.4 0.00165 0.4 0.001655 1.401 0.00305 1.401 0.003055 0.9 0.00445 0.9 0.004455 0.401 0.00585 0.401 0.005855 1.4 0.00725 1.4 0.007255 0.901 0.00865 0.901 0.008655 0.4 0.01005 0.4 0.010055 1.41 0.01145 1.41 0.011455 0.9 0.01285 0.9 0.012855 0.41 0.01425 0.41 0.014255 1.4 0.01565 1.4 0.015655 0.91 0.01705 0.91 0.017055 0.4 0.01845 0.4 0.018455 1.5 0.01985 1.5 0.019855 0.9 0.02125 0.9 0.021255 0.5 0.02265 0.5 0.022655 1.4 0.02405 1.4 0.024055 1 0.02545 1 0.025455 0.4 0.02685 0.4 0.026855 1.6 0.02825 1.6 0.028255 0.9 0.02965 0.9 0.029655 0.6 0.03105 0.6 0.031055 1.4 0.03245 1.4 0.032455 1.1)
vstep step 0 pwl ( 0 -0.001 0.00165 -0.001 0.001655 0.001 0.00305 0.001 0.003055 -0.001 0.00445 -0.001 0.004455 0.001 0.00585 0.001 0.005855 -0.001 0.00725 -0.001 0.007255 0.001 0.00865 0.001 0.008655 -0.01 0.01005 -0.01 0.010055 0.01 0.01145 0.01 0.011455 -0.01 0.01285 -0.01 0.012855 0.01 0.01425 0.01 0.014255 -0.01 0.01565 -0.01 0.015655 0.01 0.01705 0.01 0.017055 -0.1 0.01845 -0.1 0.018455 0.1 0.01985 0.1 0.019855 -0.1 0.02125 -0.1 0.021255 0.1 0.02265 0.1 0.022655 -0.1 0.02405 -0.1 0.024055 0.1 0.02545 0.1 0.025455 -0.2 0.02685 -0.2 0.026855 0.2 0.02825 0.2 0.028255 -0.2 0.02965 -0.2 0.029655 0.2 0.03105 0.2 0.031055 -0.2 0.03245 -0.2 0.032455 0.2)
* trigger in units of vdd
vtrig_unit trig_unit 0 pwl ( 0 0 0.00031 0 0.00031005 1 0.000315 1 0.00031505 0 0.00171 0 0.00171005 1 0.001715 1 0.00171505 0 0.00311 0 0.00311005 1 0.003115 1 0.00311505 0 0.00451 0 0.00451005 1 0.004515 1 0.00451505 0 0.00591 0 0.00591005 1 0.005915 1 0.00591505 0 0.00731 0 0.00731005 1 0.007315 1 0.00731505 0 0.00871 0 0.00871005 1 0.008715 1 0.00871505 0 0.01011 0 0.01011005 1 0.010115 1 0.01011505 0 0.01151 0 0.01151005 1 0.011515 1 0.01151505 0 0.01291 0 0.01291005 1 0.012915 1 0.01291505 0 0.01431 0 0.01431005 1 0.014315 1 0.01431505 0 0.01571 0 0.01571005 1 0.015715 1 0.01571505 0 0.01711 0 0.01711005 1 0.017115 1 0.01711505 0 0.01851 0 0.01851005 1 0.018515 1 0.01851505 0 0.01991 0 0.01991005 1 0.019915 1 0.01991505 0 0.02131 0 0.02131005 1 0.021315 1 0.02131505 0 0.02271 0 0.02271005 1 0.022715 1 0.02271505 0 0.02411 0 0.02411005 1 0.024115 1 0.02411505 0 0.02551 0 0.02551005 1 0.025515 1 0.02551505 0 0.02691 0 0.02691005 1 0.026915 1 0.02691505 0 0.02831 0 0.02831005 1 0.028315 1 0.02831505 0 0.02971 0 0.02971005 1 0.029715 1 0.02971505 0 0.03111 0 0.03111005 1 0.031115 1 0.03111505 0 0.03251 0 0.03251005 1 0.032515 1 0.03251505 0)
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
