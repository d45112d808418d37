seccds first conversions after a long idle

* +-100 mV from 0.9 V through 1.1 uF and 5 kohm, 20 ms after power-up
.param cblock=1.1u rtissue=5k
.include benches/first_conversion_stimulus.inc
.include benches/conversion.inc
.end
