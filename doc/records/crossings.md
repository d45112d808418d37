# Crossings

Written by benches/records.tcl (make crossings) from benches/records.toml. Do not edit.

The start-up bench (bias), the stability bench (OTA and buffer) and the function bench (switches, capacitors and the whole circuit) run once at each crossing of the supply, temperature, process and passive ranges. Each row is judged by signoff against the specification's limit.

## ss_1v62_0c

```
func ss_1v62_0c: read_mv=99.952, idd_ua=13.676
stab ss_1v62_0c: ota_a0_db=85.442, ota_ugf_hz=1.3495e+05, phi3_a0_db=59.851, phi3_ugf_hz=29431, pm_deg=102.73, pm_az_deg=69.446, pm_buf_deg=105.46
row function_typical, met on the schematic: 99.9516 mV (at least 99, at most 101) at ss_1v62_0c
row function_corners, met on the schematic: 99.9516 mV (at least 99, at most 101) at ss_1v62_0c
row phase_margin, met on the schematic: 102.729 deg (at least 60) at ss_1v62_0c
row phase_margin_autozero, met on the schematic: 69.4458 deg (at least 45) at ss_1v62_0c
row phase_margin_buffer, met on the schematic: 105.464 deg (at least 60) at ss_1v62_0c
row startup, met: 0 % (at most 5) at ss_1v62_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.6758 uA (at most 25) at ss_1v62_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_ss_1v62_0c/spec
```

## ff_1v62_70c

```
func ff_1v62_70c: read_mv=99.986, idd_ua=16.167
stab ff_1v62_70c: ota_a0_db=84.008, ota_ugf_hz=1.8114e+05, phi3_a0_db=59.204, phi3_ugf_hz=27559, pm_deg=89.677, pm_az_deg=65.68, pm_buf_deg=88.346
row function_typical, met on the schematic: 99.9864 mV (at least 99, at most 101) at ff_1v62_70c
row function_corners, met on the schematic: 99.9864 mV (at least 99, at most 101) at ff_1v62_70c
row phase_margin, met on the schematic: 89.6767 deg (at least 60) at ff_1v62_70c
row phase_margin_autozero, met on the schematic: 65.6799 deg (at least 45) at ff_1v62_70c
row phase_margin_buffer, met on the schematic: 88.3462 deg (at least 60) at ff_1v62_70c
row startup, met: 0 % (at most 5) at ff_1v62_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.1671 uA (at most 25) at ff_1v62_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_ff_1v62_70c/spec
```

## sf_1v8_0c

```
func sf_1v8_0c: read_mv=99.973, idd_ua=13.98
stab sf_1v8_0c: ota_a0_db=85.598, ota_ugf_hz=1.9306e+05, phi3_a0_db=59.907, phi3_ugf_hz=28546, pm_deg=89.335, pm_az_deg=68.8, pm_buf_deg=79.024
row function_typical, met on the schematic: 99.9731 mV (at least 99, at most 101) at sf_1v8_0c
row function_corners, met on the schematic: 99.9731 mV (at least 99, at most 101) at sf_1v8_0c
row phase_margin, met on the schematic: 89.3348 deg (at least 60) at sf_1v8_0c
row phase_margin_autozero, met on the schematic: 68.8004 deg (at least 45) at sf_1v8_0c
row phase_margin_buffer, met on the schematic: 79.0241 deg (at least 60) at sf_1v8_0c
row startup, met: 0 % (at most 5) at sf_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.9804 uA (at most 25) at sf_1v8_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_sf_1v8_0c/spec
```

## sf_1v8_70c

```
func sf_1v8_70c: read_mv=100, idd_ua=16.698
stab sf_1v8_70c: ota_a0_db=86.117, ota_ugf_hz=1.9226e+05, phi3_a0_db=60.114, phi3_ugf_hz=28310, pm_deg=89.251, pm_az_deg=69.041, pm_buf_deg=78.612
row function_typical, met on the schematic: 100.003 mV (at least 99, at most 101) at sf_1v8_70c
row function_corners, met on the schematic: 100.003 mV (at least 99, at most 101) at sf_1v8_70c
row phase_margin, met on the schematic: 89.2515 deg (at least 60) at sf_1v8_70c
row phase_margin_autozero, met on the schematic: 69.041 deg (at least 45) at sf_1v8_70c
row phase_margin_buffer, met on the schematic: 78.6121 deg (at least 60) at sf_1v8_70c
row startup, met: 0 % (at most 5) at sf_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.698 uA (at most 25) at sf_1v8_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_sf_1v8_70c/spec
```

## fs_1v8_0c

```
func fs_1v8_0c: read_mv=99.996, idd_ua=13.968
stab fs_1v8_0c: ota_a0_db=85.111, ota_ugf_hz=1.8074e+05, phi3_a0_db=59.728, phi3_ugf_hz=28111, pm_deg=89.858, pm_az_deg=64.082, pm_buf_deg=92.244
row function_typical, met on the schematic: 99.9955 mV (at least 99, at most 101) at fs_1v8_0c
row function_corners, met on the schematic: 99.9955 mV (at least 99, at most 101) at fs_1v8_0c
row phase_margin, met on the schematic: 89.8583 deg (at least 60) at fs_1v8_0c
row phase_margin_autozero, met on the schematic: 64.0821 deg (at least 45) at fs_1v8_0c
row phase_margin_buffer, met on the schematic: 92.2442 deg (at least 60) at fs_1v8_0c
row startup, met: 0 % (at most 5) at fs_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.9678 uA (at most 25) at fs_1v8_0c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_fs_1v8_0c/spec
```

## fs_1v8_70c

```
func fs_1v8_70c: read_mv=99.992, idd_ua=16.754
stab fs_1v8_70c: ota_a0_db=82.6, ota_ugf_hz=1.8476e+05, phi3_a0_db=58.732, phi3_ugf_hz=27818, pm_deg=89.239, pm_az_deg=65.21, pm_buf_deg=85.077
row function_typical, met on the schematic: 99.9921 mV (at least 99, at most 101) at fs_1v8_70c
row function_corners, met on the schematic: 99.9921 mV (at least 99, at most 101) at fs_1v8_70c
row phase_margin, met on the schematic: 89.2386 deg (at least 60) at fs_1v8_70c
row phase_margin_autozero, met on the schematic: 65.21 deg (at least 45) at fs_1v8_70c
row phase_margin_buffer, met on the schematic: 85.0774 deg (at least 60) at fs_1v8_70c
row startup, met: 0 % (at most 5) at fs_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 16.7542 uA (at most 25) at fs_1v8_70c
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_fs_1v8_70c/spec
```

## tt_rc_high

```
func tt_rc_high: read_mv=100, idd_ua=13.514
stab tt_rc_high: ota_a0_db=85.459, ota_ugf_hz=1.5215e+05, phi3_a0_db=60.489, phi3_ugf_hz=22736, pm_deg=89.454, pm_az_deg=67.78, pm_buf_deg=84.119
row function_typical, met on the schematic: 100.002 mV (at least 99, at most 101) at tt_rc_high
row function_corners, met on the schematic: 100.002 mV (at least 99, at most 101) at tt_rc_high
row phase_margin, met on the schematic: 89.454 deg (at least 60) at tt_rc_high
row phase_margin_autozero, met on the schematic: 67.7796 deg (at least 45) at tt_rc_high
row phase_margin_buffer, met on the schematic: 84.1186 deg (at least 60) at tt_rc_high
row startup, met: 0 % (at most 5) at tt_rc_high tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 13.5138 uA (at most 25) at tt_rc_high
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_tt_rc_high/spec
```

## tt_rc_low

```
func tt_rc_low: read_mv=100.02, idd_ua=18.188
stab tt_rc_low: ota_a0_db=86.086, ota_ugf_hz=2.411e+05, phi3_a0_db=59.371, phi3_ugf_hz=36290, pm_deg=89.311, pm_az_deg=65.362, pm_buf_deg=84.325
row function_typical, met on the schematic: 100.017 mV (at least 99, at most 101) at tt_rc_low
row function_corners, met on the schematic: 100.017 mV (at least 99, at most 101) at tt_rc_low
row phase_margin, met on the schematic: 89.3115 deg (at least 60) at tt_rc_low
row phase_margin_autozero, met on the schematic: 65.3618 deg (at least 45) at tt_rc_low
row phase_margin_buffer, met on the schematic: 84.3254 deg (at least 60) at tt_rc_low
row startup, met: 0 % (at most 5) at tt_rc_low tramp=10u; 4 values from 0 to 0
row supply_current, met on the schematic: 18.1882 uA (at most 25) at tt_rc_low
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/crossings_tt_rc_low/spec
```

