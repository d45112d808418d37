seccds output swing for the model

* buffer at unity gain with the ADC load, its input swept to the lowest supply
vsupply vdd 0 {vdd}
vinput input 0 {vref}
xbias vdd 0 vdd iota ibuf seccds_bias
xota vdd 0 input ota_out ota_out iota seccds_ota
xbuf vdd 0 input output output ibuf seccds_buf
cload output 0 4p
.include benches/cells.inc

.control
set num_threads=1
dc vinput 0 1.6 2m

* The swing ends where the output is 5 mV from its input.
let error = abs(v(output) - v(input))
let vout_low = -1
let vout_high = -1
meas dc vout_low when error=5m fall=1
meas dc vout_high when error=5m rise=last
if vout_low = -1 or vout_high = -1
  echo "error: the buffer never followed its input within 5 mV"
  quit 1
end
echo "vout_low = $&vout_low"
echo "vout_high = $&vout_high"
.endc
.end
