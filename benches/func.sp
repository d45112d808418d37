seccds one conversion through the bench stimulator

* +100 mV from 0.9 V through 1.1 uF and 5 kohm
.param cblock=1.1u rtissue=5k
.include benches/func_stimulus.inc
.include benches/conversion.inc
.end
