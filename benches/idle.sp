seccds disabled supply current

* supply with a current sense on the monitor's own pin
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsense vdd vdd_ip 0

* reference and pin at mid-scale
vreference reference 0 {vref}
rreference reference vref 200
vpin pin 0 {vref}
rtissue pin vin 2k

* EN low, controls held in the idle state through the sequencer's output resistance
ven en 0 0
vlow low 0 0
vhigh high 0 {vdd}
rphi1a low phi1a 200
rphi1a_bot low phi1a_bot 200
rphi1b low phi1b 200
rphi1b_bot low phi1b_bot 200
rphi2 low phi2 200
rphi3 low phi3 200
rphi_az high phi_az 200
rphi_c2 high phi_c2 200

* ADC sampling capacitor behind its open switch
xadc vout vadc low vdd 0 seccds_tg
xcadc vadc 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* monitor core, each block on its own supply sense
vsense_bias vdd_ip vdd_bias 0
vsense_ota vdd_ip vdd_ota 0
vsense_buf vdd_ip vdd_buf 0
vsense_switch vdd_ip vdd_switch 0
xdut vdd_bias vdd_ota vdd_buf vdd_switch 0 vin vref vout en phi1a phi1a_bot phi1b phi1b_bot phi2 phi3 phi_az phi_c2 low
+ ota_out ota_out s s seccds_core
.include benches/cells.inc

.save i(vsense) i(vsense_bias) i(vsense_ota) i(vsense_buf) i(vsense_switch)

* Take the current from a transient, since a failed operating point would silently
* become one and could leave the bias in a false state.
.tran 1u 400u

.control
set num_threads=1
run
let idle_a = -1
meas tran idle_a avg i(vsense) from=200u to=400u
if idle_a = -1
  echo "idle current was not measured"
  quit 1
end
let idle_na = abs(idle_a) * 1e9
echo "idd_na = $&idle_na"

* break the current down by block
foreach block bias ota buf switch
  let block_a = -1
  meas tran block_a avg i(vsense_$block) from=200u to=400u
  if block_a = -1
    echo "the $block current was not measured"
    quit 1
  end
  let block_na = abs(block_a) * 1e9
  echo "idle_na_$block = $&block_na"
end
.endc
.end
