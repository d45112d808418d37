seccds conversions over levels and steps

* 24 conversions through 0.9 uF and 2 kohm
.param cblock=0.9u rtissue=2k
.include benches/conv_stimulus.inc
.include benches/conversion.inc
.end
