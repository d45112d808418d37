seccds switch terminal load for the model

* one switch held open, terminal A driven, B, the control and the supplies held
vsupply vdd 0 {vdd}
vcontrol control 0 0
va a 0 dc {vref} ac 1
vb b 0 dc {vref} ac 0
xswitch a b control vdd 0 seccds_tg

.control
set num_threads=1
ac lin 1 10k 10k
let switch_terminal = imag(-i(va)) / (2 * pi * 10e3)
echo "switch_terminal = $&switch_terminal"
.endc
.end
