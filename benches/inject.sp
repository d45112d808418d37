seccds switch charge injection

* supply, reference and the OTA output level in autozero
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vamplifier amplifier 0 {vref}

* control edge as the sequencer's output cell makes it, through the output resistance
vcontrol control_drive 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rcontrol control_drive control 200

* Saz alone, from the OTA output onto the summing node, C3 held by S3r
xsaz amplifier saz control vdd 0 seccds_tg
xc3_saz saz vref sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3_saz_2 saz vref sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* Saz and S3r together, as placed, so that C3 floats on both plates once they open
* The wire loads are those of S and N3 in the core.
xsaz_float amplifier saz_float control vdd 0 seccds_tg
xc3_float saz_float n3_float sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3_float_2 saz_float n3_float sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xs3r_float vref n3_float control vdd 0 seccds_tg
cwire_saz_float saz_float 0 7f
cwire_n3_float n3_float 0 13f

* S3r, from VREF onto C3's metal3 plate, with the summing node held
xs3r vref s3r control vdd 0 seccds_tg
xc3_s3r amplifier s3r sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc3_s3r_2 amplifier s3r sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* ADC sampling switch, from the buffer output onto the 4 pF sampling capacitor
vbuffer buffer 0 {vref}
xadc buffer adc control vdd 0 seccds_tg
xcadc adc 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

.include benches/cells.inc

.save v(saz) v(saz_float) v(n3_float) v(s3r) v(adc) v(amplifier) v(vref) v(buffer)
.tran 1n 4u

.control
set num_threads=1
run

* charge left on each capacitor once its switch is open
meas tran saz_before find v(saz) at=0.9u
meas tran saz_after find v(saz) at=3.9u
meas tran float_s_before find v(saz_float) at=0.9u
meas tran float_s_after find v(saz_float) at=3.9u
meas tran float_n3_before find v(n3_float) at=0.9u
meas tran float_n3_after find v(n3_float) at=3.9u
meas tran s3r_before find v(s3r) at=0.9u
meas tran s3r_after find v(s3r) at=3.9u
meas tran adc_before find v(adc) at=0.9u
meas tran adc_after find v(adc) at=3.9u
let c3 = 2 * 0.375p
let cadc = 4p
let saz_fc = (saz_after - saz_before) * c3 * 1e15
let float_fc = ((float_s_after - float_n3_after) - (float_s_before - float_n3_before)) * c3 * 1e15
let s3r_fc = (s3r_after - s3r_before) * c3 * 1e15
let adc_fc = (adc_after - adc_before) * cadc * 1e15
echo "saz_fc = $&saz_fc"
echo "float_fc = $&float_fc"
echo "s3r_fc = $&s3r_fc"
echo "adc_fc = $&adc_fc"

* input-referred error of each, charge over its capacitor and the gain of 2.4
let saz_mv = abs(saz_fc * 1e-15 / c3 / 2.4 * 1e3)
let float_mv = abs(float_fc * 1e-15 / c3 / 2.4 * 1e3)
let adc_mv = abs(adc_fc * 1e-15 / cadc / 2.4 * 1e3)
echo "saz_error_mv = $&saz_mv"
echo "float_error_mv = $&float_mv"
echo "adc_error_mv = $&adc_mv"
.endc
.end
