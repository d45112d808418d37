# Crossings

Written by benches/records.tcl (make crossings) from benches/records.toml. Do not edit.

The start-up bench (bias), the stability bench (OTA and buffer) and the function bench (switches, capacitors and the whole circuit) run once at each crossing of the supply, temperature, process and passive ranges. Each row is judged by signoff against the specification's limit.

## ss_1v62_0c

```
func ss_1v62_0c: read_mv=99.957, idd_ua=13.676
stab ss_1v62_0c: ota_a0_db=85.442, ota_ugf_hz=1.3494e+05, phi3_a0_db=59.717, phi3_ugf_hz=29417, pm_deg=102.71, pm_az_deg=64.886, pm_buf_deg=105.46, phi3_z_a0_db=73.135, phi3_z_ugf_hz=91728, pm_z_deg=83.524, pm_az_z_deg=64.896
row function_typical, met on the schematic: 99.9575 mV (at least 99, at most 101) at ss_1v62_0c
row function_corners, met on the schematic: 99.9575 mV (at least 99, at most 101) at ss_1v62_0c
row phase_margin, met on the schematic: 102.712 deg (at least 60) at ss_1v62_0c
row phase_margin_autozero, met on the schematic: 64.8861 deg (at least 45) at ss_1v62_0c
row phase_margin_buffer, met on the schematic: 105.464 deg (at least 60) at ss_1v62_0c
row startup, met: 0 % (at most 5) at ss_1v62_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.6761 uA (at most 25) at ss_1v62_0c
row phase_margin_z, met on the schematic: 83.5239 deg (at least 60) at ss_1v62_0c
row phase_margin_autozero_z, met on the schematic: 64.8964 deg (at least 45) at ss_1v62_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_ss_1v62_0c/spec
```

## ff_1v62_70c

```
func ff_1v62_70c: read_mv=99.972, idd_ua=16.223
stab ff_1v62_70c: ota_a0_db=84.008, ota_ugf_hz=1.8112e+05, phi3_a0_db=58.883, phi3_ugf_hz=27546, pm_deg=89.684, pm_az_deg=64.548, pm_buf_deg=88.346, phi3_z_a0_db=68.912, phi3_z_ugf_hz=96671, pm_z_deg=85.633, pm_az_z_deg=59.612
row function_typical, met on the schematic: 99.9717 mV (at least 99, at most 101) at ff_1v62_70c
row function_corners, met on the schematic: 99.9717 mV (at least 99, at most 101) at ff_1v62_70c
row phase_margin, met on the schematic: 89.6837 deg (at least 60) at ff_1v62_70c
row phase_margin_autozero, met on the schematic: 64.5483 deg (at least 45) at ff_1v62_70c
row phase_margin_buffer, met on the schematic: 88.3462 deg (at least 60) at ff_1v62_70c
row startup, met: 0 % (at most 5) at ff_1v62_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.2226 uA (at most 25) at ff_1v62_70c
row phase_margin_z, met on the schematic: 85.6327 deg (at least 60) at ff_1v62_70c
row phase_margin_autozero_z, met on the schematic: 59.6119 deg (at least 45) at ff_1v62_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_ff_1v62_70c/spec
```

## sf_1v8_0c

```
func sf_1v8_0c: read_mv=99.973, idd_ua=13.981
stab sf_1v8_0c: ota_a0_db=85.598, ota_ugf_hz=1.9304e+05, phi3_a0_db=59.769, phi3_ugf_hz=28534, pm_deg=89.332, pm_az_deg=68.274, pm_buf_deg=79.024, phi3_z_a0_db=73.207, phi3_z_ugf_hz=1.0018e+05, pm_z_deg=85.615, pm_az_z_deg=63.591
row function_typical, met on the schematic: 99.9734 mV (at least 99, at most 101) at sf_1v8_0c
row function_corners, met on the schematic: 99.9734 mV (at least 99, at most 101) at sf_1v8_0c
row phase_margin, met on the schematic: 89.3324 deg (at least 60) at sf_1v8_0c
row phase_margin_autozero, met on the schematic: 68.2742 deg (at least 45) at sf_1v8_0c
row phase_margin_buffer, met on the schematic: 79.0241 deg (at least 60) at sf_1v8_0c
row startup, met: 0 % (at most 5) at sf_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.9808 uA (at most 25) at sf_1v8_0c
row phase_margin_z, met on the schematic: 85.6146 deg (at least 60) at sf_1v8_0c
row phase_margin_autozero_z, met on the schematic: 63.5908 deg (at least 45) at sf_1v8_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_sf_1v8_0c/spec
```

## sf_1v8_70c

```
func sf_1v8_70c: read_mv=99.982, idd_ua=16.701
stab sf_1v8_70c: ota_a0_db=86.117, ota_ugf_hz=1.9224e+05, phi3_a0_db=60.109, phi3_ugf_hz=28298, pm_deg=89.244, pm_az_deg=68.606, pm_buf_deg=78.612, phi3_z_a0_db=73.559, phi3_z_ugf_hz=99281, pm_z_deg=84.801, pm_az_z_deg=63.998
row function_typical, met on the schematic: 99.9821 mV (at least 99, at most 101) at sf_1v8_70c
row function_corners, met on the schematic: 99.9821 mV (at least 99, at most 101) at sf_1v8_70c
row phase_margin, met on the schematic: 89.2441 deg (at least 60) at sf_1v8_70c
row phase_margin_autozero, met on the schematic: 68.6055 deg (at least 45) at sf_1v8_70c
row phase_margin_buffer, met on the schematic: 78.6121 deg (at least 60) at sf_1v8_70c
row startup, met: 0 % (at most 5) at sf_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.7011 uA (at most 25) at sf_1v8_70c
row phase_margin_z, met on the schematic: 84.8007 deg (at least 60) at sf_1v8_70c
row phase_margin_autozero_z, met on the schematic: 63.9975 deg (at least 45) at sf_1v8_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_sf_1v8_70c/spec
```

## fs_1v8_0c

```
func fs_1v8_0c: read_mv=99.999, idd_ua=13.97
stab fs_1v8_0c: ota_a0_db=85.111, ota_ugf_hz=1.8072e+05, phi3_a0_db=59.595, phi3_ugf_hz=28099, pm_deg=89.854, pm_az_deg=62.501, pm_buf_deg=92.244, phi3_z_a0_db=72.969, phi3_z_ugf_hz=98332, pm_z_deg=83.766, pm_az_z_deg=57.606
row function_typical, met on the schematic: 99.9994 mV (at least 99, at most 101) at fs_1v8_0c
row function_corners, met on the schematic: 99.9994 mV (at least 99, at most 101) at fs_1v8_0c
row phase_margin, met on the schematic: 89.8543 deg (at least 60) at fs_1v8_0c
row phase_margin_autozero, met on the schematic: 62.5011 deg (at least 45) at fs_1v8_0c
row phase_margin_buffer, met on the schematic: 92.2442 deg (at least 60) at fs_1v8_0c
row startup, met: 0 % (at most 5) at fs_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.9696 uA (at most 25) at fs_1v8_0c
row phase_margin_z, met on the schematic: 83.7662 deg (at least 60) at fs_1v8_0c
row phase_margin_autozero_z, met on the schematic: 57.6058 deg (at least 45) at fs_1v8_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_fs_1v8_0c/spec
```

## fs_1v8_70c

```
func fs_1v8_70c: read_mv=99.967, idd_ua=16.808
stab fs_1v8_70c: ota_a0_db=82.6, ota_ugf_hz=1.8473e+05, phi3_a0_db=58.728, phi3_ugf_hz=27807, pm_deg=89.244, pm_az_deg=64.373, pm_buf_deg=85.077, phi3_z_a0_db=71.714, phi3_z_ugf_hz=97532, pm_z_deg=84.738, pm_az_z_deg=59.586
row function_typical, met on the schematic: 99.9671 mV (at least 99, at most 101) at fs_1v8_70c
row function_corners, met on the schematic: 99.9671 mV (at least 99, at most 101) at fs_1v8_70c
row phase_margin, met on the schematic: 89.2438 deg (at least 60) at fs_1v8_70c
row phase_margin_autozero, met on the schematic: 64.3728 deg (at least 45) at fs_1v8_70c
row phase_margin_buffer, met on the schematic: 85.0774 deg (at least 60) at fs_1v8_70c
row startup, met: 0 % (at most 5) at fs_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.8083 uA (at most 25) at fs_1v8_70c
row phase_margin_z, met on the schematic: 84.7382 deg (at least 60) at fs_1v8_70c
row phase_margin_autozero_z, met on the schematic: 59.5858 deg (at least 45) at fs_1v8_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_fs_1v8_70c/spec
```

## tt_rc_high

```
func tt_rc_high: read_mv=100, idd_ua=13.516
stab tt_rc_high: ota_a0_db=85.459, ota_ugf_hz=1.5214e+05, phi3_a0_db=60.37, phi3_ugf_hz=22728, pm_deg=89.451, pm_az_deg=67.069, pm_buf_deg=84.119, phi3_z_a0_db=73.689, phi3_z_ugf_hz=79716, pm_z_deg=85.362, pm_az_z_deg=62.231
row function_typical, met on the schematic: 100.001 mV (at least 99, at most 101) at tt_rc_high
row function_corners, met on the schematic: 100.001 mV (at least 99, at most 101) at tt_rc_high
row phase_margin, met on the schematic: 89.451 deg (at least 60) at tt_rc_high
row phase_margin_autozero, met on the schematic: 67.0693 deg (at least 45) at tt_rc_high
row phase_margin_buffer, met on the schematic: 84.1186 deg (at least 60) at tt_rc_high
row startup, met: 0 % (at most 5) at tt_rc_high tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.5164 uA (at most 25) at tt_rc_high
row phase_margin_z, met on the schematic: 85.3623 deg (at least 60) at tt_rc_high
row phase_margin_autozero_z, met on the schematic: 62.231 deg (at least 45) at tt_rc_high
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_tt_rc_high/spec
```

## tt_rc_low

```
func tt_rc_low: read_mv=100.01, idd_ua=18.191
stab tt_rc_low: ota_a0_db=86.086, ota_ugf_hz=2.4107e+05, phi3_a0_db=59.239, phi3_ugf_hz=36273, pm_deg=89.308, pm_az_deg=64.439, pm_buf_deg=84.325, phi3_z_a0_db=72.828, phi3_z_ugf_hz=1.2724e+05, pm_z_deg=84.221, pm_az_z_deg=59.619
row function_typical, met on the schematic: 100.014 mV (at least 99, at most 101) at tt_rc_low
row function_corners, met on the schematic: 100.014 mV (at least 99, at most 101) at tt_rc_low
row phase_margin, met on the schematic: 89.3075 deg (at least 60) at tt_rc_low
row phase_margin_autozero, met on the schematic: 64.439 deg (at least 45) at tt_rc_low
row phase_margin_buffer, met on the schematic: 84.3254 deg (at least 60) at tt_rc_low
row startup, met: 0 % (at most 5) at tt_rc_low tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 18.1908 uA (at most 25) at tt_rc_low
row phase_margin_z, met on the schematic: 84.2209 deg (at least 60) at tt_rc_low
row phase_margin_autozero_z, met on the schematic: 59.6189 deg (at least 45) at tt_rc_low
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_tt_rc_low/spec
```

