* seccds two-stage OTA

.subckt seccds_ota VDD VSS INP INN OUT IB

* bias diode
* 0.5 uA a unit at W/L = 0.5 sits in moderate inversion, so the mirrors track over corners
xbias_1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 2 units for 1 uA
* 4 um length keeps the tail and sink outputs stiff for the 80 dB gain
xtail_1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 2 units a side for the common centroid
* W/L = 1 a side at 0.5 uA, near weak inversion for gm, 0.85 mV sigma
xinp_1 out1 INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp_2 out1 INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_1 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_2 mirror INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
* lvt for headroom at ss cold, 2 um length for output resistance
xload_1 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_2 out1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 7 load units for 3.5 uA
* Same unit as the load, so the current density matches and the systematic offset is near zero
xdrive_1 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_2 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_3 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_4 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_5 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_6 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrive_7 OUT out1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second-stage sink, 7 bias units
xsink_1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_3 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_4 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_5 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_6 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* 3.5 pF sets the unity-gain frequency near 0.4 MHz with the pair's gm
* 30 um of 0.35 um high_po, about 30 kohm, moves the zero into the left half plane
xzero out1 zero VSS sky130_fd_pr__res_high_po w=0.35 l=30
xmiller zero OUT sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8

* metal3 plate load of the Miller capacitor
cpar_miller OUT VSS 28.5f

* estimated wire loads
cwire_tail tail VSS 2f
cwire_mirror mirror VSS 2f
cwire_out1 out1 VSS 3f
cwire_zero zero VSS 2f
cwire_ib IB VSS 2f
cwire_out OUT VSS 3f

.ends seccds_ota
