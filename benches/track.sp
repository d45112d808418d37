seccds sampling path time constant

* supply and reference
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vlow low 0 0

* pin level, swept below
vpin vin 0 dc {vref} ac 1

* monitor core with both sampling switches and both plate switches closed, in the
* impedance mode and in autozero, as during a probe
xdut vdd vdd vdd vdd 0 vin vref vout vdd vdd vdd vdd vdd low low vdd vdd vdd
+ ota_out ota_out s s seccds_core
.include benches/cells.inc

* ADC sampling capacitor behind its open switch
xadc vout vadc low vdd 0 seccds_tg
xcadc vadc 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

.save v(xdut.pin_a) v(xdut.ref_a) v(xdut.pin_b) v(xdut.ref_b)

.control
set num_threads=1
* A pin ramp reaches C1 late by the first moment of its transfer function, the sum
* of the path's time constants, which -Im(H)/(w Re(H)) gives at a frequency far
* below the path's poles.
let worst = 0
let levels = vector(57) * 0.025 + 0.2
let count = length(levels)
let index = 0
while index < count
  let level = levels[index]
  alter vpin dc = level
  ac lin 1 1k 1k
  let w = 2 * pi * 1e3
  let held_a = v(xdut.pin_a) - v(xdut.ref_a)
  let held_b = v(xdut.pin_b) - v(xdut.ref_b)
  let tau_a = -imag(held_a) / (w * real(held_a)) * 1e6
  let tau_b = -imag(held_b) / (w * real(held_b)) * 1e6
  let gain_a = mag(held_a)
  let gain_b = mag(held_b)
  echo "pin $&level V: C1a lags $&tau_a us (gain $&gain_a), C1b lags $&tau_b us (gain $&gain_b)"
  if tau_a > worst
    let worst = tau_a
  end
  if tau_b > worst
    let worst = tau_b
  end
  let index = index + 1
end
if worst <= 0
  echo "error: no lag was measured"
  quit 1
end
echo "tau_us = $&worst"
.endc
.end
