* seccds unity-gain buffer

.subckt seccds_buf VDD VSS INP INN OUT IB

* bias reference
* The 2/4 nfet unit carries 0.5 uA and is long for matching and output resistance.
* With no current in IB this diode holds every nfet gate at VSS and the buffer draws only leakage.
xmn_ref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet bias diode
xmn_pbias pbias IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/2 pfet unit carries 0.5 uA with a small saturation voltage for the output swing
xmp_pbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias
* half units run the cascode bias at 0.25 uA
xmn_cpbias vbpc IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak 0.42/8 diode puts the pfet cascode gates 0.17 V of headroom below the folding sources
xmp_cpbias vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half unit
xmp_cnbias vbnc pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak 0.42/8 diode puts the nfet cascode gates 0.14 V of headroom above the summing mirror
xmn_cnbias vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet pair tail
* two units, 1 uA
xmn_tail_1 tail_n IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_tail_2 tail_n IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet pair tail
* two units, 1 uA
xmp_tail_1 tail_p pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_tail_2 tail_p pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet input pair, two units a side for the common centroid
* lvt 5/1 a side runs in weak inversion for gm and conducts from about 0.55 V up at ss and 0 C
xmn_inp_1 fold_p2 INP tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn_inp_2 fold_p2 INP tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn_inn_1 fold_p1 INN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmn_inn_2 fold_p1 INN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pfet input pair, two units a side for the common centroid
* lvt 5/1 a side with its well on the tail avoids body effect and keeps the pair on up to about 1.0 V at ss and 0 C
xmp_inp_1 fold_n2 INP tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_inp_2 fold_n2 INP tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_inn_1 fold_n1 INN tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_inn_2 fold_n1 INN tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* folding current sources
* three units each (1.5 uA), so the nfet pair can never starve its cascode
xmp_fold1_1 fold_p1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_fold1_2 fold_p1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_fold1_3 fold_p1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_fold2_1 fold_p2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_fold2_2 fold_p2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_fold2_3 fold_p2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet cascodes
* 4/1 for output resistance at 1 uA
xmp_casc1 mirror vbpc fold_p1 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_casc2 first vbpc fold_p2 VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet cascodes
* 2/1 for output resistance at 1 uA
xmn_casc1 mirror vbnc fold_n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_casc2 first vbnc fold_n2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing mirror
* 6/4 carries 1.5 uA at a gate voltage close to the output driver's, so the first stage balances
xmn_mirror1 fold_n1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn_mirror2 fold_n2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output stage
* 10/0.5 driver in weak inversion gives the most gm for its current against the 4 pF load
* nine pfet units (4.5 uA) source the load, 1.1 V/us into 4 pF
xmn_out OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp_load_1 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_2 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_3 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_4 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_5 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_6 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_7 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_8 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_load_9 OUT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation
* 22 um square is about 1 pF, sized for a 2.3 MHz unity-gain frequency
* The metal3 plate (c1) goes on OUT, where its substrate capacitance is harmless.
xcc comp OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 40 um of 0.35 um high-poly (about 40 kohm) is well above 1/gm of the driver, so the zero is in the left half-plane near the output pole
xrz first comp VSS sky130_fd_pr__res_high_po_0p35 l=40

.ends seccds_buf
