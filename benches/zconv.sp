seccds impedance-mode conversions

* probes from 200 ohm to an open lead, then a charge-balance conversion
.include benches/zconv_stimulus.inc
.include benches/zconversion.inc
.end
