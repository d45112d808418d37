* seccds transmission gate

.subckt seccds_tg A B CTL VDD VSS

* control inverter
* minimum devices, since it drives only the two switch gates
xinvn ctlb CTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp ctlb CTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch pair
* 1 um devices keep the channel charge near 1 fC. One gate is 10 kohm at 0.9 V at tt
* but 212 kohm at ss, 1.62 V and 0 C, 1.3 us with 6 pF against T/16 = 3.1 us, so the
* sampling positions repeat it.
xswn A CTL B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp A ctlb B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends seccds_tg
