* seccds top level

.subckt seccds VDD VSS VIN VREF VOUT EN PHI1A PHI1A_BOT PHI1B PHI1B_BOT PHI2 PHI3 PHI_AZ PHI_C2 ZMODE
xcore VDD VDD VDD VDD VSS VIN VREF VOUT EN PHI1A PHI1A_BOT PHI1B PHI1B_BOT PHI2 PHI3 PHI_AZ PHI_C2 ZMODE
+ ota_out ota_out s s seccds_core
.ends seccds

* core with the phi3 and autozero loops and each block's supply on ports
* OTA_OUT drives BUF_IN and S drives OTA_INN in the product, and the four supplies
* are one. The stability bench opens the loops, and the idle bench measures each
* block's current from its own supply.
.subckt seccds_core VDD_BIAS VDD_OTA VDD_BUF VDD VSS VIN VREF VOUT EN PHI1A PHI1A_BOT PHI1B PHI1B_BOT PHI2 PHI3 PHI_AZ PHI_C2
+ ZMODE OTA_OUT BUF_IN S OTA_INN

* bias, amplifier and buffer
* The buffer closes the phi3 loop with the OTA, so its offset drops out with the OTA's.
xbias VDD_BIAS VSS EN iota ibuf seccds_bias
xota VDD_OTA VSS VREF OTA_INN OTA_OUT iota seccds_ota
xbuf VDD_BUF VSS BUF_IN VOUT VOUT ibuf seccds_buf

* capacitor array
xcaps pin_a ref_a pin_b ref_b c2_a c2_b S n3 c3z_s c3z_n VSS seccds_caps

* pin switches S1a and S1b, eight gates for sampling and one for the transfer
* A gate is 212 kohm at 0.9 V at ss and 0 C, where six on each side of C1 still
* lagged a pin ramp by 0.52 us. Eight keep the sampling path near 0.4 us at every pin
* level, since a lagging sample reads the electrode's resistance low in the
* impedance mode.
xs1a_sample_1 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_sample_2 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_sample_3 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_sample_4 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_sample_5 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_sample_6 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_sample_7 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_sample_8 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_transfer VIN pin_a PHI2 VDD VSS seccds_tg
xs1b_sample_1 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_sample_2 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_sample_3 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_sample_4 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_sample_5 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_sample_6 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_sample_7 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_sample_8 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_transfer VIN pin_b PHI2 VDD VSS seccds_tg

* reference-plate switches S1ae and S1be, eight gates each
xs1ae_1 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_2 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_3 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_4 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_5 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_6 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_7 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_8 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1be_1 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs1be_2 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs1be_3 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs1be_4 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs1be_5 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs1be_6 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs1be_7 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs1be_8 ref_b VREF PHI1B_BOT VDD VSS seccds_tg

* island switches S2a and S2b, a matched pair
xs2a ref_a c2_a PHI2 VDD VSS seccds_tg
xs2b ref_b c2_b PHI2 VDD VSS seccds_tg

* C2 reset and read switches Sc2a and Sc2b, a matched pair
xsc2a c2_a S PHI_C2 VDD VSS seccds_tg
xsc2b c2_b VREF PHI_C2 VDD VSS seccds_tg

* autozero switch Saz
* One gate, since a second one doubled the charge left on C3 when Saz opens (0.4 to
* 0.8 fC) and the loop keeps 64 degrees or more with one.
xsaz OTA_OUT S PHI_AZ VDD VSS seccds_tg

* C3 reset and feedback switches S3r and S3
xs3r n3 VREF PHI_AZ VDD VSS seccds_tg
xs3 n3 VOUT PHI3 VDD VSS seccds_tg

* impedance-mode switches, C3z beside C3 while ZMODE is high
xsz_s c3z_s S ZMODE VDD VSS seccds_tg
xsz_n c3z_n n3 ZMODE VDD VSS seccds_tg

* C3z held at VREF while ZMODE is low, so that it neither floats nor loads S
xszh_s c3z_s VREF zmode_b VDD VSS seccds_tg
xszh_n c3z_n VREF zmode_b VDD VSS seccds_tg

* mode inverter
* 0.5 um channels keep its off-state leakage at picoamperes at 70 C, where a
* minimum-length pfet leaks 21 nA. ZMODE is static, so speed does not matter.
xzinvn zmode_b ZMODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzinvp zmode_b ZMODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads between blocks
cwire_vin VIN VSS 20f
cwire_pin_a pin_a VSS 10f
cwire_pin_b pin_b VSS 10f
cwire_ota_out OTA_OUT VSS 8f
cwire_s S VSS 4f
cwire_n3 n3 VSS 4f
cwire_c3z_n c3z_n VSS 4f
cwire_zmode ZMODE VSS 5f
cwire_vout VOUT VSS 10f
cwire_iota iota VSS 5f
cwire_ibuf ibuf VSS 5f

.ends seccds_core
