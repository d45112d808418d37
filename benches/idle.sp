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

xdut vdd_ip 0 vin vref vout en phi1a phi1a_bot phi1b phi1b_bot phi2 phi3 phi_az phi_c2 seccds
.include benches/cells.inc

.save i(vsense)

* Take the current from a transient, since a failed operating point would silently
* become one and could leave the bias in a false state.
.tran 1u 400u

.control
set num_threads=1
run
meas tran idle_a avg i(vsense) from=200u to=400u
if length(idle_a) = 0
  echo "idle current was not measured"
  quit 1
end
let idle_na = abs(idle_a) * 1e9
echo "idd_na = $&idle_na"
.endc
.end
