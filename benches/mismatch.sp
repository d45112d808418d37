seccds conversions for the mismatch record

* +-200 mV from 0.4 and 1.4 V through 0.9 uF and 2 kohm
.param cblock=0.9u rtissue=2k
.include benches/mismatch_stimulus.inc
.include benches/conversion.inc
.end
