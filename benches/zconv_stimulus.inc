* bench stimulus, written by benches/zstimulus.tcl from zconv.cases; do not edit
.param tstop=0.01851
* charge-balance electrode
.param cblock=9e-07 rtissue=2000
vbody body 0 pwl ( 0 0.9)
vstep step 0 pwl ( 0 0.01)
* impedance-mode electrode, tissue resistance in kohm, probe current in uA
.param zcap_low=9e-07 zcap_high=1.1e-06
vzbody zbody 0 pwl ( 0 0.9)
vzresistance zresistance 0 pwl ( 0 0.2 0.001385 0.2 0.00138505 5 0.002585 5 0.00258505 0.2 0.003785 0.2 0.00378505 1 0.004985 1 0.00498505 0.2 0.006185 0.2 0.00618505 5 0.007385 5 0.00738505 1 0.008585 1 0.00858505 0.2 0.009785 0.2 0.00978505 5 0.010985 5 0.01098505 1 0.013385 1 0.01338505 5 0.014585 5 0.01458505 0.2 0.015785 0.2 0.01578505 10000)
vzselect zselect 0 pwl ( 0 0 0.001385 0 0.00138505 1 0.003785 1 0.00378505 0 0.004985 0 0.00498505 1 0.006185 1 0.00618505 0 0.007385 0 0.00738505 1 0.008585 1 0.00858505 0 0.009785 0 0.00978505 1 0.010985 1 0.01098505 0 0.012185 0 0.01218505 1 0.013385 1 0.01338505 0)
vzreset zreset 0 pwl ( 0 1 0.000205 1 0.00020505 0 0.001365 0 0.00136505 1 0.001405 1 0.00140505 0 0.002565 0 0.00256505 1 0.002605 1 0.00260505 0 0.003765 0 0.00376505 1 0.003805 1 0.00380505 0 0.004965 0 0.00496505 1 0.005005 1 0.00500505 0 0.006165 0 0.00616505 1 0.006205 1 0.00620505 0 0.007365 0 0.00736505 1 0.007405 1 0.00740505 0 0.008565 0 0.00856505 1 0.008605 1 0.00860505 0 0.009765 0 0.00976505 1 0.009805 1 0.00980505 0 0.010965 0 0.01096505 1 0.011005 1 0.01100505 0 0.012165 0 0.01216505 1 0.012205 1 0.01220505 0 0.013365 0 0.01336505 1 0.013405 1 0.01340505 0 0.014565 0 0.01456505 1 0.014605 1 0.01460505 0 0.015765 0 0.01576505 1 0.015805 1 0.01580505 0 0.016965 0 0.01696505 1 0.017005 1 0.01700505 0)
vzcurrent zcurrent 0 pwl ( 0 1000 0.001385 1000 0.00138505 100 0.002585 100 0.00258505 1500 0.003785 1500 0.00378505 200 0.004985 200 0.00498505 1000 0.006185 1000 0.00618505 40 0.007385 40 0.00738505 500 0.008585 500 0.00858505 1500 0.009785 1500 0.00978505 40 0.010985 40 0.01098505 500 0.012185 500 0.01218505 200 0.013385 200 0.01338505 100 0.014585 100 0.01458505 1005.02513 0.015785 1005.02513 0.01578505 134 0.016985 134 0.01698505 0)
vzratio zratio 0 pwl ( 0 1 0.014585 1 0.01458505 0.99 0.015785 0.99 0.01578505 1)
* trigger and mode in units of vdd
vtrig_unit trig_unit 0 pwl ( 0 0 0.00031 0 0.00031005 1 0.000315 1 0.00031505 0 0.00151 0 0.00151005 1 0.001515 1 0.00151505 0 0.00271 0 0.00271005 1 0.002715 1 0.00271505 0 0.00391 0 0.00391005 1 0.003915 1 0.00391505 0 0.00511 0 0.00511005 1 0.005115 1 0.00511505 0 0.00631 0 0.00631005 1 0.006315 1 0.00631505 0 0.00751 0 0.00751005 1 0.007515 1 0.00751505 0 0.00871 0 0.00871005 1 0.008715 1 0.00871505 0 0.00991 0 0.00991005 1 0.009915 1 0.00991505 0 0.01111 0 0.01111005 1 0.011115 1 0.01111505 0 0.01231 0 0.01231005 1 0.012315 1 0.01231505 0 0.01351 0 0.01351005 1 0.013515 1 0.01351505 0 0.01471 0 0.01471005 1 0.014715 1 0.01471505 0 0.01591 0 0.01591005 1 0.015915 1 0.01591505 0 0.01711 0 0.01711005 1 0.017115 1 0.01711505 0)
vzmode_unit zmode_unit 0 pwl ( 0 0 0.0002375 0 0.00023755 1 0.0170375 1 0.01703755 0)
* window of 10 clocks, bit by bit
vwindow7 w7 0 0
vwindow6 w6 0 0
vwindow5 w5 0 0
vwindow4 w4 0 0
vwindow3 w3 0 {vdd}
vwindow2 w2 0 0
vwindow1 w1 0 {vdd}
vwindow0 w0 0 0
