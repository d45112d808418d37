* seccds two-stage OTA

.subckt seccds_ota VDD VSS INP INN OUT IB

* bias diode
* The 2/4 unit carries 0.5 uA in moderate inversion, so every mirror tracks it over corners.
* With no current in IB this diode holds every nfet gate at VSS and the OTA draws only leakage.
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias gate filter
* The diode and the bias generator's channel noise, mirrored seven times into the output,
* dominated the autozero noise. 500 kohm and 4 pF put the corner near 80 kHz, far below
* the loop bandwidth, with a 2 us time constant that settles long before a trig is taken.
xfilter_1 IB filter_1 VSS sky130_fd_pr__res_high_po_0p35 l=100
xfilter_2 filter_1 filter_2 VSS sky130_fd_pr__res_high_po_0p35 l=100
xfilter_3 filter_2 filter_3 VSS sky130_fd_pr__res_high_po_0p35 l=100
xfilter_4 filter_3 filter_4 VSS sky130_fd_pr__res_high_po_0p35 l=100
xfilter_5 filter_4 NBIAS VSS sky130_fd_pr__res_high_po_0p35 l=100
xcfilter NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* tail, two units for 1 uA
xtail_1 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_2 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 2 units a side for the common centroid
* 2/4 units, W/L = 1 a side at 0.5 uA, near weak inversion for gm and 0.85 mV sigma a side
xinp_1 out1 INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp_2 out1 INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_1 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_2 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
* lvt 8/4 keeps the pair saturated at ss and 0 C, and its length sets the first-stage gain
xload_1 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_2 out1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, seven load units for 3.5 uA
* The load unit at the same current density keeps the systematic offset near zero.
* The 3.5 uA keeps the output pole above the crossover with the 11 pF of the autozero phases
* and the 4 pF band limit.
xdrive_1 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_2 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_3 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_4 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_5 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_6 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_7 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second-stage sink, seven bias units
xsink_1 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_2 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_3 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_4 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_5 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* 59.2 um square, 7 pF, halves the first stage's sampled noise against 3.5 pF.
* The metal3 plate (c1) goes on OUT, where its substrate capacitance is harmless.
* 30 um of 0.35 um high_po, about 30 kohm, keeps the zero near 0.75 MHz in the left half-plane with 7 pF.
* A much larger resistor pulls the crossover up under the 0.75 pF of the transfer phase and costs margin there.
xzero out1 zero VSS sky130_fd_pr__res_high_po_0p35 l=30
xmiller zero OUT sky130_fd_pr__cap_mim_m3_1 w=59.2 l=59.2

* output band limit
* 44.7 um square, 4 pF on OUT, band-limits the second stage's and the zero resistor's noise
* above the autozero loop's crossover, which the 0.75 pF summing node alone did not.
* The metal3 plate (c1) goes on VSS, so its substrate capacitance sits on ground.
xband OUT VSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

.ends seccds_ota
