* model test switch network
.subckt seccds_core VDD VSS VIN VREF VOUT OTA_OUT S ZMODE PHI1A PHI1A_BOT PHI1B PHI1B_BOT
+ PHI2 PHI3 PHI_AZ PHI_C2
xs1a_1 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_2 VIN pin_a PHI1A VDD VSS seccds_tg
xs1a_3 VIN pin_a PHI1A
+ VDD VSS seccds_tg
xs1a_transfer VIN pin_a PHI2 VDD VSS seccds_tg
xs1ae_1 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1ae_2 ref_a OTA_OUT PHI1A_BOT VDD VSS seccds_tg
xs1b_1 VIN pin_b PHI1B VDD VSS seccds_tg
xs1b_transfer VIN pin_b PHI2 VDD VSS seccds_tg
xs1be_1 ref_b VREF PHI1B_BOT VDD VSS seccds_tg
xs2a ref_a c2_a PHI2 VDD VSS seccds_tg
xsc2a c2_a S PHI_C2 VDD VSS seccds_tg
xsc2b c2_b VREF PHI_C2 VDD VSS seccds_tg
xsaz OTA_OUT S PHI_AZ VDD VSS seccds_tg
xs3r n3 VREF PHI_AZ VDD VSS seccds_tg
xs3 n3 VOUT PHI3 VDD VSS seccds_tg
xsz_s c3z_s S ZMODE VDD VSS seccds_tg
xszh_s c3z_s VREF zmode_b VDD VSS seccds_tg
xszh_n c3z_n VREF zmode_b VDD VSS seccds_tg
xzinvn zmode_b ZMODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends seccds_core
