* model test top level
.subckt seccds_core VDD VSS VIN VREF OTA_OUT
+ S
xcaps pin_a ref_a pin_b ref_b c2_a c2_b S n3 VSS seccds_caps
xs2a ref_a c2_a PHI2 VDD VSS seccds_tg
xsc2a c2_a S PHI_C2 VDD VSS seccds_tg
xs1a VIN pin_a PHI1A
+ VDD VSS seccds_tg
cwire_s S VSS 4f
cwire_n3 n3 VSS 0.01p
.ends seccds_core
