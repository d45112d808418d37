seccds supply currents and offsets for the model

* supply, reference and pin at mid-scale
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsense vdd vdd_ip 0
vreference reference 0 {vref}
rreference reference vref 200
vpin pin 0 {vref}
rtissue pin vin 2k

* EN low, then high at 200 us; phi3 rises at 700 us and falls at 725 us
* PHI3 drives S3, and the model bench divides the edge's charge by the switches on it.
venable enable 0 pwl(0 0 200u 0 200.05u {vdd})
renable enable en 1k
vlow low 0 0
vhigh high 0 {vdd}
vtoggle toggle 0 pwl(0 0 700u 0 700.05u {vdd} 725u {vdd} 725.05u 0)
rphi1a low phi1a 200
rphi1a_bot low phi1a_bot 200
rphi1b low phi1b 200
rphi1b_bot low phi1b_bot 200
rphi2 low phi2 200
rphi3 toggle phi3 200
rphi_az high phi_az 200
rphi_c2 high phi_c2 200

* ADC sampling capacitor behind its open switch
xadc vout vadc low vdd 0 seccds_tg
xcadc vadc 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* monitor core, the switches on their own supply sense
vsense_switch vdd_ip vdd_switch 0
xdut vdd_ip vdd_ip vdd_ip vdd_switch 0 vin vref vout en phi1a phi1a_bot phi1b phi1b_bot phi2 phi3 phi_az phi_c2 low
+ ota_out ota_out s s seccds_core
.include benches/cells.inc

.save i(vsense) i(vsense_switch) v(ota_out) v(vout) v(vref)
.tran 0.5u 760u

.control
set num_threads=1
run

* Each measure starts at -1 so that a failed one is caught instead of reused.
let disabled_a = -1
let enabled_a = -1
let switch_enabled_a = -1
let ota_final = -1
let vout_final = -1
let vref_final = -1
meas tran disabled_a avg i(vsense) from=100u to=200u
meas tran enabled_a avg i(vsense) from=500u to=700u
meas tran switch_enabled_a avg i(vsense_switch) from=500u to=700u
meas tran ota_final avg v(ota_out) from=600u to=700u
meas tran vout_final avg v(vout) from=600u to=700u
meas tran vref_final avg v(vref) from=600u to=700u
if disabled_a = -1 or enabled_a = -1 or switch_enabled_a = -1
  echo "error: a supply current was not measured"
  quit 1
end
if ota_final = -1 or vout_final = -1 or vref_final = -1
  echo "error: an output level was not measured"
  quit 1
end

* start-up: the last time before phi3 toggles that the OTA output is 1 mV from its
* final level
let start_error = abs(v(ota_out) - ota_final)
let start_s = -1
meas tran start_s when start_error=1m fall=last from=200u to=700u
if start_s = -1
  echo "error: the OTA output never came within 1 mV of its final level"
  quit 1
end

* A falling control edge recharges its inverters' outputs from the supply, and a
* rising one draws nothing from it, so half the charge of one falling edge above
* the enabled current is each edge's share.
let edge_c = -1
meas tran edge_c integ i(vsense_switch) from=725u to=727u
if edge_c = -1
  echo "error: the switch charge was not measured"
  quit 1
end
let idd_disabled = abs(disabled_a)
let idd_enabled = abs(enabled_a)
let q_edge = abs(edge_c - switch_enabled_a * 2u) / 2
let vos_ota = ota_final - vref_final
let vos_buf = vout_final - ota_final
let t_start = start_s - 200u
echo "idd_disabled = $&idd_disabled"
echo "idd_enabled = $&idd_enabled"
echo "q_edge = $&q_edge"
echo "vos_ota = $&vos_ota"
echo "vos_buf = $&vos_buf"
echo "t_start = $&t_start"
.endc
.end
