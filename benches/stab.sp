stab placeholder
vdd vdd 0 {vdd}
xs a b vdd vdd 0 seccds_tg
r1 a 0 1k
.control
op
echo "x = 1"
.endc
.end
