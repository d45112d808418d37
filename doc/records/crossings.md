# Crossings

Written by benches/records.tcl (make crossings) from benches/records.toml. Do not edit.

The start-up bench (bias), the stability bench (OTA and buffer) and the function bench (switches, capacitors and the whole circuit) run once at each crossing of the supply, temperature, process and passive ranges. Each row is judged by signoff against the specification's limit.

## ss_1v62_0c

```
func ss_1v62_0c: read_mv=99.949, idd_ua=13.671
stab ss_1v62_0c: ota_a0_db=85.471, ota_ugf_hz=2.4985e+05, pm_deg=119.34, pm_az_deg=80.969, pm_buf_deg=105.46
row function_typical, met on the schematic: 99.9494 mV (at least 99, at most 101) at ss_1v62_0c
row function_corners, met on the schematic: 99.9494 mV (at least 99, at most 101) at ss_1v62_0c
row phase_margin, met on the schematic: 119.345 deg (at least 60) at ss_1v62_0c
row phase_margin_autozero, met on the schematic: 80.9689 deg (at least 45) at ss_1v62_0c
row phase_margin_buffer, met on the schematic: 105.464 deg (at least 60) at ss_1v62_0c
row startup, met: 0 % (at most 5) at ss_1v62_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.6713 uA (at most 25) at ss_1v62_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_ss_1v62_0c/spec
```

## ff_1v62_70c

```
func ff_1v62_70c: read_mv=99.963, idd_ua=16.168
stab ff_1v62_70c: ota_a0_db=84.029, ota_ugf_hz=3.444e+05, pm_deg=93.065, pm_az_deg=68.25, pm_buf_deg=88.346
row function_typical, met on the schematic: 99.9626 mV (at least 99, at most 101) at ff_1v62_70c
row function_corners, met on the schematic: 99.9626 mV (at least 99, at most 101) at ff_1v62_70c
row phase_margin, met on the schematic: 93.0646 deg (at least 60) at ff_1v62_70c
row phase_margin_autozero, met on the schematic: 68.2504 deg (at least 45) at ff_1v62_70c
row phase_margin_buffer, met on the schematic: 88.3462 deg (at least 60) at ff_1v62_70c
row startup, met: 0 % (at most 5) at ff_1v62_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.1679 uA (at most 25) at ff_1v62_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_ff_1v62_70c/spec
```

## sf_1v8_0c

```
func sf_1v8_0c: read_mv=99.969, idd_ua=13.975
stab sf_1v8_0c: ota_a0_db=85.626, ota_ugf_hz=3.8453e+05, pm_deg=92.093, pm_az_deg=70.435, pm_buf_deg=79.024
row function_typical, met on the schematic: 99.9695 mV (at least 99, at most 101) at sf_1v8_0c
row function_corners, met on the schematic: 99.9695 mV (at least 99, at most 101) at sf_1v8_0c
row phase_margin, met on the schematic: 92.0925 deg (at least 60) at sf_1v8_0c
row phase_margin_autozero, met on the schematic: 70.4352 deg (at least 45) at sf_1v8_0c
row phase_margin_buffer, met on the schematic: 79.0241 deg (at least 60) at sf_1v8_0c
row startup, met: 0 % (at most 5) at sf_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.9746 uA (at most 25) at sf_1v8_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_sf_1v8_0c/spec
```

## sf_1v8_70c

```
func sf_1v8_70c: read_mv=99.988, idd_ua=16.698
stab sf_1v8_70c: ota_a0_db=86.15, ota_ugf_hz=3.8839e+05, pm_deg=91.928, pm_az_deg=70.183, pm_buf_deg=78.612
row function_typical, met on the schematic: 99.9879 mV (at least 99, at most 101) at sf_1v8_70c
row function_corners, met on the schematic: 99.9879 mV (at least 99, at most 101) at sf_1v8_70c
row phase_margin, met on the schematic: 91.9279 deg (at least 60) at sf_1v8_70c
row phase_margin_autozero, met on the schematic: 70.1826 deg (at least 45) at sf_1v8_70c
row phase_margin_buffer, met on the schematic: 78.6121 deg (at least 60) at sf_1v8_70c
row startup, met: 0 % (at most 5) at sf_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.698 uA (at most 25) at sf_1v8_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_sf_1v8_70c/spec
```

## fs_1v8_0c

```
func fs_1v8_0c: read_mv=99.984, idd_ua=13.969
stab fs_1v8_0c: ota_a0_db=85.137, ota_ugf_hz=3.3315e+05, pm_deg=93.528, pm_az_deg=67.695, pm_buf_deg=92.244
row function_typical, met on the schematic: 99.9836 mV (at least 99, at most 101) at fs_1v8_0c
row function_corners, met on the schematic: 99.9836 mV (at least 99, at most 101) at fs_1v8_0c
row phase_margin, met on the schematic: 93.5279 deg (at least 60) at fs_1v8_0c
row phase_margin_autozero, met on the schematic: 67.6955 deg (at least 45) at fs_1v8_0c
row phase_margin_buffer, met on the schematic: 92.2442 deg (at least 60) at fs_1v8_0c
row startup, met: 0 % (at most 5) at fs_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.9688 uA (at most 25) at fs_1v8_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_fs_1v8_0c/spec
```

## fs_1v8_70c

```
func fs_1v8_70c: read_mv=99.966, idd_ua=16.755
stab fs_1v8_70c: ota_a0_db=82.615, ota_ugf_hz=3.5792e+05, pm_deg=92.255, pm_az_deg=66.503, pm_buf_deg=85.077
row function_typical, met on the schematic: 99.9662 mV (at least 99, at most 101) at fs_1v8_70c
row function_corners, met on the schematic: 99.9662 mV (at least 99, at most 101) at fs_1v8_70c
row phase_margin, met on the schematic: 92.2551 deg (at least 60) at fs_1v8_70c
row phase_margin_autozero, met on the schematic: 66.5026 deg (at least 45) at fs_1v8_70c
row phase_margin_buffer, met on the schematic: 85.0774 deg (at least 60) at fs_1v8_70c
row startup, met: 0 % (at most 5) at fs_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.7552 uA (at most 25) at fs_1v8_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_fs_1v8_70c/spec
```

## tt_rc_high

```
func tt_rc_high: read_mv=99.992, idd_ua=13.515
stab tt_rc_high: ota_a0_db=85.503, ota_ugf_hz=2.9842e+05, pm_deg=92.469, pm_az_deg=70.017, pm_buf_deg=84.119
row function_typical, met on the schematic: 99.9917 mV (at least 99, at most 101) at tt_rc_high
row function_corners, met on the schematic: 99.9917 mV (at least 99, at most 101) at tt_rc_high
row phase_margin, met on the schematic: 92.4685 deg (at least 60) at tt_rc_high
row phase_margin_autozero, met on the schematic: 70.0175 deg (at least 45) at tt_rc_high
row phase_margin_buffer, met on the schematic: 84.1186 deg (at least 60) at tt_rc_high
row startup, met: 0 % (at most 5) at tt_rc_high tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.515 uA (at most 25) at tt_rc_high
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_tt_rc_high/spec
```

## tt_rc_low

```
func tt_rc_low: read_mv=100, idd_ua=18.189
stab tt_rc_low: ota_a0_db=86.106, ota_ugf_hz=4.6334e+05, pm_deg=92.318, pm_az_deg=66.597, pm_buf_deg=84.325
row function_typical, met on the schematic: 100.004 mV (at least 99, at most 101) at tt_rc_low
row function_corners, met on the schematic: 100.004 mV (at least 99, at most 101) at tt_rc_low
row phase_margin, met on the schematic: 92.3183 deg (at least 60) at tt_rc_low
row phase_margin_autozero, met on the schematic: 66.5972 deg (at least 45) at tt_rc_low
row phase_margin_buffer, met on the schematic: 84.3254 deg (at least 60) at tt_rc_low
row startup, met: 0 % (at most 5) at tt_rc_low tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 18.189 uA (at most 25) at tt_rc_low
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_tt_rc_low/spec
```

