* seccds transmission gate

.subckt seccds_tg A B CTL VDD VSS

* control inverter
* minimum devices, since it drives only the two switch gates
xinvn ctlb CTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp ctlb CTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch pair
* 1 um devices keep the channel charge near 1 fC while Ron C stays far below T/16 on 6 pF
xswn A CTL B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp A ctlb B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends seccds_tg
