* seccds capacitor array

.subckt seccds_caps PIN_A REF_A PIN_B REF_B C2_A C2_B S N3 C3Z_S C3Z_N VSS

* C1a, 16 units of 0.375 pF
* 13.54 um squares give 0.375 pF with the kit's 0.15 um edge growth. The drawn
* pitch is 17.7 by 16.8 um, so that each capm plate keeps 1.34 um from the next
* unit's metal3 and a VSS shield runs between the rows.
* Units 3 to 16 turn their metal3 plate to island a. In the transfer island a moves
* by 0.7 dV and island b by 0.3 dV, so each fF on island a lowers the gain by 0.012%,
* each fF on island b raises it by 0.005%, and each fF on c2_a, which carries its
* excursion into S in phi3, raises it by 0.027%. The extracted array puts 26 fF on
* c2_a, 30 fF on ref_b and 74 fF on c2_b, beside the nine switch gates that each
* island carries, and the 108 fF of plate and shield on island a balances them.
xc1a_1 REF_A PIN_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_2 REF_A PIN_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_3 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_4 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_5 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_6 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_7 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_8 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_9 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_10 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_11 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_12 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_13 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_14 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_15 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1a_16 PIN_A REF_A sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* C1b, 16 units
xc1b_1 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_2 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_3 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_4 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_5 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_6 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_7 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_8 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_9 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_10 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_11 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_12 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_13 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_14 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_15 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1b_16 REF_B PIN_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* C2, 12 units, metal3 on C2_B, which is held at VREF in phi3
xc2_1 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_2 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_3 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_4 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_5 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_6 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_7 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_8 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_9 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_10 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_11 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_12 C2_A C2_B sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* C3, 2 units, capm on the summing node
xc3_1 S N3 sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3_2 S N3 sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* C3z, 10 units, capm on the plate that its mode switch joins to S
xc3z_1 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_2 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_3 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_4 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_5 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_6 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_7 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_8 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_9 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3z_10 C3Z_S C3Z_N sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

.ends seccds_caps
