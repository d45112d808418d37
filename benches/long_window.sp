seccds conversions at the longest window

* +-200 mV from 0.9 V through 0.9 uF and 2 kohm, window of 255 clocks
.param cblock=0.9u rtissue=2k
.include benches/long_window_stimulus.inc
.include benches/conversion.inc
.end
