seccds loop stability

* supply, reference and pin level
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vpin vin 0 {vref}
vlow low 0 0

* monitor core, whose loop nodes are ports so that each loop can be opened
.include benches/cells.inc

* ADC sampling capacitor, tracking as in the second clock of phi3
.subckt stab_adc VOUT VDD VSS
xadc VOUT vadc VDD VDD VSS seccds_tg
xcadc vadc VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
.ends stab_adc

* Each loop is opened by a series voltage source and a shunt current source at a gate,
* so Middlebrook's double injection gives the loop gain with the DC loop closed.

* phi3 loop, opened at the buffer input
* The summing node floats in phi3, so 1 Tohm to VOUT sets its DC level with a
* pole near 0.2 Hz, far below the crossover.
xphi3 vdd vdd vdd vdd 0 vin vref vout_phi3 vdd low low low low low vdd low vdd low ret_phi3 inj_phi3 s_phi3 s_phi3 seccds_core
xadc_phi3 vout_phi3 vdd 0 stab_adc
vbreak_phi3 inj_phi3 ret_phi3 dc 0 ac 1
ibreak_phi3 0 ret_phi3 dc 0 ac 0
rdc_phi3 s_phi3 vout_phi3 1t

* phi3 loop in the impedance mode, C3z beside C3
xphi3_z vdd vdd vdd vdd 0 vin vref vout_phi3_z vdd low low low low low vdd low vdd vdd ret_phi3_z inj_phi3_z s_phi3_z s_phi3_z seccds_core
xadc_phi3_z vout_phi3_z vdd 0 stab_adc
vbreak_phi3_z inj_phi3_z ret_phi3_z dc 0 ac 1
ibreak_phi3_z 0 ret_phi3_z dc 0 ac 0
rdc_phi3_z s_phi3_z vout_phi3_z 1t

* autozero loops, opened at the OTA's inverting input
* idle
xidle vdd vdd vdd vdd 0 vin vref vout_idle vdd low low low low low low vdd vdd low ota_idle ota_idle ret_idle inj_idle seccds_core
xadc_idle vout_idle vdd 0 stab_adc
vbreak_idle inj_idle ret_idle dc 0 ac 1
ibreak_idle 0 ret_idle dc 0 ac 0

* sample before, C1a on the OTA output
xsample vdd vdd vdd vdd 0 vin vref vout_sample vdd vdd vdd low low low low vdd vdd low ota_sample ota_sample ret_sample inj_sample seccds_core
xadc_sample vout_sample vdd 0 stab_adc
vbreak_sample inj_sample ret_sample dc 0 ac 1
ibreak_sample 0 ret_sample dc 0 ac 0

* transfer, C3 alone on the summing node
xtransfer vdd vdd vdd vdd 0 vin vref vout_transfer vdd low low low low vdd low vdd low low ota_transfer ota_transfer ret_transfer inj_transfer seccds_core
xadc_transfer vout_transfer vdd 0 stab_adc
vbreak_transfer inj_transfer ret_transfer dc 0 ac 1
ibreak_transfer 0 ret_transfer dc 0 ac 0

* the same three in the impedance mode, C3z on the summing node
xidle_z vdd vdd vdd vdd 0 vin vref vout_idle_z vdd low low low low low low vdd vdd vdd ota_idle_z ota_idle_z ret_idle_z inj_idle_z seccds_core
xadc_idle_z vout_idle_z vdd 0 stab_adc
vbreak_idle_z inj_idle_z ret_idle_z dc 0 ac 1
ibreak_idle_z 0 ret_idle_z dc 0 ac 0
xsample_z vdd vdd vdd vdd 0 vin vref vout_sample_z vdd vdd vdd low low low low vdd vdd vdd ota_sample_z ota_sample_z ret_sample_z inj_sample_z seccds_core
xadc_sample_z vout_sample_z vdd 0 stab_adc
vbreak_sample_z inj_sample_z ret_sample_z dc 0 ac 1
ibreak_sample_z 0 ret_sample_z dc 0 ac 0
xtransfer_z vdd vdd vdd vdd 0 vin vref vout_transfer_z vdd low low low low vdd low vdd low vdd ota_transfer_z ota_transfer_z ret_transfer_z inj_transfer_z seccds_core
xadc_transfer_z vout_transfer_z vdd 0 stab_adc
vbreak_transfer_z inj_transfer_z ret_transfer_z dc 0 ac 1
ibreak_transfer_z 0 ret_transfer_z dc 0 ac 0

* buffer alone at unity gain, opened at its inverting input
xbias_buf vdd 0 vdd iota_buf ibuf_buf seccds_bias
xbuf vdd 0 vref inj_buf ret_buf ibuf_buf seccds_buf
vbreak_buf inj_buf ret_buf dc 0 ac 1
ibreak_buf 0 ret_buf dc 0 ac 0
xadc_buf ret_buf vdd 0 stab_adc
cwire_buf ret_buf 0 10f

.save v(ret_phi3) v(inj_phi3) v(ret_idle) v(inj_idle) v(ret_sample) v(inj_sample)
.save v(ret_transfer) v(inj_transfer) v(ret_buf) v(inj_buf)
.save v(ret_phi3_z) v(inj_phi3_z) v(ret_idle_z) v(inj_idle_z) v(ret_sample_z) v(inj_sample_z)
.save v(ret_transfer_z) v(inj_transfer_z)
.save i(vbreak_phi3) i(vbreak_idle) i(vbreak_sample) i(vbreak_transfer) i(vbreak_buf)
.save i(vbreak_phi3_z) i(vbreak_idle_z) i(vbreak_sample_z) i(vbreak_transfer_z)

.control
set num_threads=1
set loops = ( phi3 idle sample transfer buf phi3_z idle_z sample_z transfer_z )

* inject voltage, then current, at every break
echo "solving the operating point and the voltage-injected loop gains"
ac dec 40 1 1g
foreach loop $loops
  alter vbreak_$loop acmag = 0
  alter ibreak_$loop acmag = 1
end
echo "solving the current-injected loop gains"
ac dec 40 1 1g

* combine the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
* Weak switches at ss and 0 C leave the summing node a high impedance, where
* voltage injection alone shows a false second crossing near 70 MHz.
foreach loop $loops
  let voltage_gain = -ac1.v(ret_$loop) / ac1.v(inj_$loop)
  let current_gain = -(1 + ac2.i(vbreak_$loop)) / ac2.i(vbreak_$loop)
  let gain_$loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
end

foreach loop $loops
  let gain = gain_$loop
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  let phase = phase - 360 * floor((phase[0] + 180) / 360)
  let f = real(frequency)
  let count = length(f)
  let index = 1
  let crossings = 0
  let margin = 1000
  let crossing = 0
  while index < count
    if (gain_db[index - 1] >= 0 and gain_db[index] < 0) or (gain_db[index - 1] < 0 and gain_db[index] >= 0)
      let fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
      let here = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
      let crossings = crossings + 1
      if here < margin
        let margin = here
      end
      let crossing = exp(ln(f[index - 1]) + fraction * (ln(f[index]) - ln(f[index - 1])))
    end
    let index = index + 1
  end
  if gain_db[0] < 0 or crossings < 1
    echo "error: loop $loop has no unity-gain crossing"
    quit 1
  end
  let pm_$loop = margin
  let ugf_$loop = crossing
  let a0_$loop = gain_db[0]
  let low_gain = gain_db[0]
  echo "loop $loop: $&crossings crossing(s), last at $&crossing Hz, phase margin $&margin deg, low-frequency gain $&low_gain dB"
end

* report the worst autozero configuration of each mode
let pm_az = pm_idle
if pm_sample < pm_az
  let pm_az = pm_sample
end
if pm_transfer < pm_az
  let pm_az = pm_transfer
end
let pm_az_z = pm_idle_z
if pm_sample_z < pm_az_z
  let pm_az_z = pm_sample_z
end
if pm_transfer_z < pm_az_z
  let pm_az_z = pm_transfer_z
end
echo "ota_a0_db = $&a0_idle"
echo "ota_ugf_hz = $&ugf_idle"
echo "phi3_a0_db = $&a0_phi3"
echo "phi3_ugf_hz = $&ugf_phi3"
echo "pm_deg = $&pm_phi3"
echo "pm_az_deg = $&pm_az"
echo "pm_buf_deg = $&pm_buf"
echo "phi3_z_a0_db = $&a0_phi3_z"
echo "phi3_z_ugf_hz = $&ugf_phi3_z"
echo "pm_z_deg = $&pm_phi3_z"
echo "pm_az_z_deg = $&pm_az_z"
.endc
.end
