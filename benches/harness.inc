* whole-circuit harness: supplies, clock, sequencer and ADC load

* supply with a current sense on the monitor's own pin
vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 100n
vsense vdd vdd_ip 0

* reference through the bench's output resistance
vreference reference 0 {vref}
rreference reference vref 200
creference vref 0 100p

* 20 kHz clock with 50 ns edges
vclock clock 0 pulse(0 {vdd} 0 50n 50n 24.95u 50u)

* reset and enable
vreset reset 0 pwl(0 0 30u 0 30.05u {vdd})
venable enable 0 pwl(0 0 40u 0 40.05u {vdd})
btrig trig 0 v = v(trig_unit) * {vdd}
bzmode zmode 0 v = v(zmode_unit) * {vdd}

* sequencer through d_cosim, zmode and the window bits w7 to w0 from the stimulus
aseq_in [clock reset enable trig zmode w7 w6 w5 w4 w3 w2 w1 w0] [clock_d reset_d enable_d trig_d zmode_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] bridge_in
aseq [clock_d reset_d enable_d trig_d zmode_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] [phi1a_d phi1a_bot_d phi1b_d phi1b_bot_d phi2_d phi3_d phi_az_d phi_c2_d stim_d valid_d busy_d phase_d ip_zmode_d ip_en_d] sequencer
aseq_out [phi1a_d phi1a_bot_d phi1b_d phi1b_bot_d phi2_d phi3_d phi_az_d phi_c2_d stim_d valid_d busy_d phase_d ip_zmode_d ip_en_d] [phi1a_o phi1a_bot_o phi1b_o phi1b_bot_o phi2_o phi3_o phi_az_o phi_c2_o stim valid busy phase ip_zmode_o ip_en_o] bridge_out
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seccds_seq.vvp"]

* control wiring from the sequencer's output cells
rphi1a phi1a_o phi1a 200
rphi1a_bot phi1a_bot_o phi1a_bot 200
rphi1b phi1b_o phi1b 200
rphi1b_bot phi1b_bot_o phi1b_bot 200
rphi2 phi2_o phi2 200
rphi3 phi3_o phi3 200
rphi_az phi_az_o phi_az 200
rphi_c2 phi_c2_o phi_c2 200
rip_zmode ip_zmode_o ip_zmode 200
rip_en ip_en_o ip_en 200

* ADC sampling capacitor behind its switch, tracking while VALID is high
xadc vout vadc valid vdd 0 seccds_tg
xcadc vadc 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* monitor
xdut vdd_ip 0 vin vref vout ip_en phi1a phi1a_bot phi1b phi1b_bot phi2 phi3 phi_az phi_c2 ip_zmode seccds
