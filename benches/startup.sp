seccds bias start-up after a supply ramp

* event times
.param ten_low = {tramp + 120u}
.param ten_high = {tramp + 170u}
.csparam tramp = {tramp}

* supply ramp, EN following it and then pulsed low
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ven en_drive 0 pwl(0 0 {tramp} {vdd} {ten_low} {vdd} {ten_low + 10n} 0 {ten_high} 0 {ten_high + 10n} {vdd})
ren en_drive en 200

* bias under test, each output into a stand-in diode
xdut vdd 0 en iota ibuf seccds_bias
vsense_ota iota iota_diode 0
xdiode_ota iota_diode iota_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
vsense_buf ibuf ibuf_diode 0
xdiode_buf ibuf_diode ibuf_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* forced-on copy on a steady supply
* The operating point starts from the wanted state, so this copy never depends on its start-up.
vsupply_forced vdd_forced 0 {vdd}
ren_forced vdd_forced en_forced 200
xforced vdd_forced 0 en_forced iota_forced ibuf_forced seccds_bias
vsense_ota_forced iota_forced iota_forced_diode 0
xdiode_ota_forced iota_forced_diode iota_forced_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
vsense_buf_forced ibuf_forced ibuf_forced_diode 0
xdiode_buf_forced ibuf_forced_diode ibuf_forced_diode 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
.nodeset v(xforced.gate_n)=0.5 v(xforced.sense)={vdd}

.save i(vsense_ota) i(vsense_buf) i(vsense_ota_forced) i(vsense_buf_forced) v(vdd) v(en) v(xdut.sense)

* Scale the step with the ramp to keep the 10 ms ramp cheap. The PWL corners still force time points at the EN edges.
* Use gear, because trapezoidal integration rings by 2 % at the coarse steps of the slow ramps.
.options method=gear
.tran {tramp / 200} {tramp + 300u}

.control
set num_threads=1
echo "ramping the supply over $&tramp s"
run

* mark every result as missing first
let t_settled = tramp + 100u
let t_restarted = tramp + 290u
let ota = -1
let buf = -1
let ota_forced = -1
let buf_forced = -1
let ota_restart = -1
let buf_restart = -1

* measure both outputs after the ramp and after the EN pulse
meas tran ota find i(vsense_ota) at=$&t_settled
meas tran buf find i(vsense_buf) at=$&t_settled
meas tran ota_forced find i(vsense_ota_forced) at=$&t_settled
meas tran buf_forced find i(vsense_buf_forced) at=$&t_settled
meas tran ota_restart find i(vsense_ota) at=$&t_restarted
meas tran buf_restart find i(vsense_buf) at=$&t_restarted
if ota < 0 | buf < 0 | ota_forced < 0 | buf_forced < 0 | ota_restart < 0 | buf_restart < 0
  echo "an output current was not measured"
  quit 1
end

* reject a forced-on copy that is not conducting
if ota_forced < 0.1u | buf_forced < 0.1u
  echo "the forced-on copy is not conducting"
  quit 1
end
echo "forced-on IOTA $&ota_forced A, IBUF $&buf_forced A"
echo "after the ramp IOTA $&ota A, IBUF $&buf A"
echo "after the EN pulse IOTA $&ota_restart A, IBUF $&buf_restart A"

* report the worse output
let dev_ota = abs(ota - ota_forced) / ota_forced * 100
let dev_buf = abs(buf - buf_forced) / buf_forced * 100
let dev = max(vecmax(dev_ota), vecmax(dev_buf))
let restart_ota = abs(ota_restart - ota_forced) / ota_forced * 100
let restart_buf = abs(buf_restart - buf_forced) / buf_forced * 100
let restart = max(vecmax(restart_ota), vecmax(restart_buf))
echo "dev_pct = $&dev"
echo "restart_pct = $&restart"
.endc
.end
