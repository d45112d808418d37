* model test top level
.subckt seccds_core VDD VSS VIN VREF OTA_OUT
+ S ZMODE
xcaps pin_a ref_a pin_b ref_b c2_a c2_b S n3 c3z_s
+ c3z_n VSS seccds_caps
xs2a ref_a c2_a PHI2 VDD VSS seccds_tg
xsc2a c2_a S PHI_C2 VDD VSS seccds_tg
xs1a VIN pin_a PHI1A
+ VDD VSS seccds_tg
xsz_s c3z_s S ZMODE VDD VSS seccds_tg
xszh_s c3z_s VREF zmode_b VDD VSS seccds_tg
xsz_n c3z_n n3 ZMODE VDD VSS seccds_tg
cwire_s S VSS 4f
cwire_n3 n3 VSS 0.01p
cwire_c3z_n c3z_n VSS 3f
.ends seccds_core
