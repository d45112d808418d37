* seccds bias generator

.subckt seccds_bias VDD VSS EN IOTA IBUF

* enable inverter
* minimum devices, since it drives only the power-down gates
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference diode, one unit
* w=4 l=1 keeps the 0.25 uA branch near weak inversion
xn1 gate_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerated side, eight units
* The 1:8 ratio puts about 70 mV across the resistor at 37 C.
xn2_1 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_2 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_3 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_4 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_5 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_6 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_7 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_8 gate_p gate_n source_r VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degeneration resistor, fifteen segments
* About 300 kohm in total, which sets 0.25 uA a branch at tt, 37 C. The 600 um is folded
* into 40 um segments beside the nfet array, whose 15 contacts add 4 kohm over 5 segments.
xr1 source_r r1 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr2 r1 r2 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr3 r2 r3 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr4 r3 r4 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr5 r4 r5 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr6 r5 r6 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr7 r6 r7 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr8 r7 r8 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr9 r8 r9 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr10 r9 r10 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr11 r10 r11 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr12 r11 r12 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr13 r12 r13 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr14 r13 r14 VSS sky130_fd_pr__res_high_po_0p69 l=40
xr15 r14 VSS VSS sky130_fd_pr__res_high_po_0p69 l=40

* pfet mirror, core pair
* w=2 l=4 units give about 150 mV of overdrive for matching and leave headroom at ss, 0 C
xp1 gate_n gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 gate_p gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output to the OTA, two units
xpota_1 IOTA gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpota_2 IOTA gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output to the buffer, two units
xpbuf_1 IBUF gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbuf_2 IBUF gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up sense
* A mirror copy pulls sense high once the core conducts, and then carries no current.
* The lvt leaker pulls sense low again if the core ever stops, and sinks only its off current.
xpsense sense gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnleak sense VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 50 fF holds sense low against the coupling from VDD during a fast ramp
xcsense sense VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* start-up injector
* l=4 limits the kick into the reference diode to a few uA
xpkick_en kick_supply enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpkick gate_n sense kick_supply VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down switches
* l=0.5 keeps their off current far below the branch current at ff, 70 C
xpdown_p gate_p EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdown_n gate_n enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdown_sense sense enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdown_ota IOTA enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdown_buf IBUF enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends seccds_bias
