# Crossings

Written by benches/records.tcl (make crossings) from benches/records.toml. Do not edit.

The start-up bench (bias), the stability bench (OTA and buffer) and the function bench (switches, capacitors and the whole circuit) run once at each crossing of the supply, temperature, process and passive ranges. Each row is judged by signoff against the specification's limit.

## ss_1v62_0c

```
func ss_1v62_0c: read_mv=99.951, idd_ua=13.419
stab ss_1v62_0c: ota_a0_db=85.4, ota_ugf_hz=1.3182e+05, phi3_a0_db=59.898, phi3_ugf_hz=28943, pm_deg=103.17, pm_az_deg=64.462, pm_buf_deg=101.71, phi3_z_a0_db=73.257, phi3_z_ugf_hz=89005, pm_z_deg=82.477, pm_az_z_deg=64.48
row function_typical, met: 99.9514 mV (at least 99, at most 101) at ss_1v62_0c
row function_corners, met: 99.9514 mV (at least 99, at most 101) at ss_1v62_0c
row phase_margin, met: 103.175 deg (at least 60) at ss_1v62_0c
row phase_margin_autozero, met: 64.4621 deg (at least 45) at ss_1v62_0c
row phase_margin_buffer, met: 101.713 deg (at least 60) at ss_1v62_0c
row startup, met: 0 % (at most 5) at ss_1v62_0c tramp=10u; 4 values from 0 to 0
row supply_current, met: 13.4189 uA (at most 25) at ss_1v62_0c
row phase_margin_z, met: 82.4773 deg (at least 60) at ss_1v62_0c
row phase_margin_autozero_z, met: 64.4799 deg (at least 45) at ss_1v62_0c
Not a sign-off. Configured netlists; runs in build/records/crossings_ss_1v62_0c/spec
```

## ff_1v62_70c

```
func ff_1v62_70c: read_mv=99.981, idd_ua=15.931
stab ff_1v62_70c: ota_a0_db=83.971, ota_ugf_hz=1.7738e+05, phi3_a0_db=59.104, phi3_ugf_hz=27005, pm_deg=89.683, pm_az_deg=63.511, pm_buf_deg=85.084, phi3_z_a0_db=69.17, phi3_z_ugf_hz=94331, pm_z_deg=85.442, pm_az_z_deg=58.488
row function_typical, met: 99.9814 mV (at least 99, at most 101) at ff_1v62_70c
row function_corners, met: 99.9814 mV (at least 99, at most 101) at ff_1v62_70c
row phase_margin, met: 89.6831 deg (at least 60) at ff_1v62_70c
row phase_margin_autozero, met: 63.5114 deg (at least 45) at ff_1v62_70c
row phase_margin_buffer, met: 85.0843 deg (at least 60) at ff_1v62_70c
row startup, met: 0 % (at most 5) at ff_1v62_70c tramp=10u; 4 values from 0 to 0
row supply_current, met: 15.931 uA (at most 25) at ff_1v62_70c
row phase_margin_z, met: 85.4424 deg (at least 60) at ff_1v62_70c
row phase_margin_autozero_z, met: 58.488 deg (at least 45) at ff_1v62_70c
Not a sign-off. Configured netlists; runs in build/records/crossings_ff_1v62_70c/spec
```

## sf_1v8_0c

```
func sf_1v8_0c: read_mv=99.967, idd_ua=13.717
stab sf_1v8_0c: ota_a0_db=85.553, ota_ugf_hz=1.8926e+05, phi3_a0_db=59.951, phi3_ugf_hz=27956, pm_deg=89.302, pm_az_deg=67.201, pm_buf_deg=76.3, phi3_z_a0_db=73.331, phi3_z_ugf_hz=97689, pm_z_deg=85.381, pm_az_z_deg=62.383
row function_typical, met: 99.9668 mV (at least 99, at most 101) at sf_1v8_0c
row function_corners, met: 99.9668 mV (at least 99, at most 101) at sf_1v8_0c
row phase_margin, met: 89.3018 deg (at least 60) at sf_1v8_0c
row phase_margin_autozero, met: 67.2014 deg (at least 45) at sf_1v8_0c
row phase_margin_buffer, met: 76.3004 deg (at least 60) at sf_1v8_0c
row startup, met: 0 % (at most 5) at sf_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met: 13.7175 uA (at most 25) at sf_1v8_0c
row phase_margin_z, met: 85.381 deg (at least 60) at sf_1v8_0c
row phase_margin_autozero_z, met: 62.3827 deg (at least 45) at sf_1v8_0c
Not a sign-off. Configured netlists; runs in build/records/crossings_sf_1v8_0c/spec
```

## sf_1v8_70c

```
func sf_1v8_70c: read_mv=99.986, idd_ua=16.398
stab sf_1v8_70c: ota_a0_db=86.079, ota_ugf_hz=1.8866e+05, phi3_a0_db=60.369, phi3_ugf_hz=27744, pm_deg=89.21, pm_az_deg=67.545, pm_buf_deg=75.881, phi3_z_a0_db=73.746, phi3_z_ugf_hz=96867, pm_z_deg=84.511, pm_az_z_deg=62.795
row function_typical, met: 99.9858 mV (at least 99, at most 101) at sf_1v8_70c
row function_corners, met: 99.9858 mV (at least 99, at most 101) at sf_1v8_70c
row phase_margin, met: 89.2101 deg (at least 60) at sf_1v8_70c
row phase_margin_autozero, met: 67.5449 deg (at least 45) at sf_1v8_70c
row phase_margin_buffer, met: 75.8812 deg (at least 60) at sf_1v8_70c
row startup, met: 0 % (at most 5) at sf_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met: 16.3984 uA (at most 25) at sf_1v8_70c
row phase_margin_z, met: 84.5109 deg (at least 60) at sf_1v8_70c
row phase_margin_autozero_z, met: 62.7951 deg (at least 45) at sf_1v8_70c
Not a sign-off. Configured netlists; runs in build/records/crossings_sf_1v8_70c/spec
```

## fs_1v8_0c

```
func fs_1v8_0c: read_mv=99.979, idd_ua=13.704
stab fs_1v8_0c: ota_a0_db=85.072, ota_ugf_hz=1.767e+05, phi3_a0_db=59.773, phi3_ugf_hz=27530, pm_deg=89.865, pm_az_deg=61.498, pm_buf_deg=88.867, phi3_z_a0_db=73.089, phi3_z_ugf_hz=95872, pm_z_deg=83.47, pm_az_z_deg=56.549
row function_typical, met: 99.9794 mV (at least 99, at most 101) at fs_1v8_0c
row function_corners, met: 99.9794 mV (at least 99, at most 101) at fs_1v8_0c
row phase_margin, met: 89.865 deg (at least 60) at fs_1v8_0c
row phase_margin_autozero, met: 61.4983 deg (at least 45) at fs_1v8_0c
row phase_margin_buffer, met: 88.8671 deg (at least 60) at fs_1v8_0c
row startup, met: 0 % (at most 5) at fs_1v8_0c tramp=10u; 4 values from 0 to 0
row supply_current, met: 13.7043 uA (at most 25) at fs_1v8_0c
row phase_margin_z, met: 83.4696 deg (at least 60) at fs_1v8_0c
row phase_margin_autozero_z, met: 56.5491 deg (at least 45) at fs_1v8_0c
Not a sign-off. Configured netlists; runs in build/records/crossings_fs_1v8_0c/spec
```

## fs_1v8_70c

```
func fs_1v8_70c: read_mv=99.972, idd_ua=16.505
stab fs_1v8_70c: ota_a0_db=82.555, ota_ugf_hz=1.8107e+05, phi3_a0_db=58.931, phi3_ugf_hz=27262, pm_deg=89.234, pm_az_deg=63.336, pm_buf_deg=82.035, phi3_z_a0_db=71.838, phi3_z_ugf_hz=95174, pm_z_deg=84.547, pm_az_z_deg=58.447
row function_typical, met: 99.9718 mV (at least 99, at most 101) at fs_1v8_70c
row function_corners, met: 99.9718 mV (at least 99, at most 101) at fs_1v8_70c
row phase_margin, met: 89.2339 deg (at least 60) at fs_1v8_70c
row phase_margin_autozero, met: 63.3362 deg (at least 45) at fs_1v8_70c
row phase_margin_buffer, met: 82.0347 deg (at least 60) at fs_1v8_70c
row startup, met: 0 % (at most 5) at fs_1v8_70c tramp=10u; 4 values from 0 to 0
row supply_current, met: 16.505 uA (at most 25) at fs_1v8_70c
row phase_margin_z, met: 84.5475 deg (at least 60) at fs_1v8_70c
row phase_margin_autozero_z, met: 58.4468 deg (at least 45) at fs_1v8_70c
Not a sign-off. Configured netlists; runs in build/records/crossings_fs_1v8_70c/spec
```

## tt_rc_high

```
func tt_rc_high: read_mv=99.991, idd_ua=13.269
stab tt_rc_high: ota_a0_db=85.417, ota_ugf_hz=1.4919e+05, phi3_a0_db=60.506, phi3_ugf_hz=22282, pm_deg=89.427, pm_az_deg=66.105, pm_buf_deg=81.349, phi3_z_a0_db=73.77, phi3_z_ugf_hz=77823, pm_z_deg=85.134, pm_az_z_deg=61.162
row function_typical, met: 99.9911 mV (at least 99, at most 101) at tt_rc_high
row function_corners, met: 99.9911 mV (at least 99, at most 101) at tt_rc_high
row phase_margin, met: 89.4272 deg (at least 60) at tt_rc_high
row phase_margin_autozero, met: 66.1054 deg (at least 45) at tt_rc_high
row phase_margin_buffer, met: 81.3494 deg (at least 60) at tt_rc_high
row startup, met: 0 % (at most 5) at tt_rc_high tramp=10u; 4 values from 0 to 0
row supply_current, met: 13.2688 uA (at most 25) at tt_rc_high
row phase_margin_z, met: 85.1341 deg (at least 60) at tt_rc_high
row phase_margin_autozero_z, met: 61.1622 deg (at least 45) at tt_rc_high
Not a sign-off. Configured netlists; runs in build/records/crossings_tt_rc_high/spec
```

## tt_rc_low

```
func tt_rc_low: read_mv=100, idd_ua=17.847
stab tt_rc_low: ota_a0_db=86.051, ota_ugf_hz=2.3602e+05, phi3_a0_db=59.47, phi3_ugf_hz=35538, pm_deg=89.302, pm_az_deg=63.279, pm_buf_deg=80.966, phi3_z_a0_db=73.004, phi3_z_ugf_hz=1.2398e+05, pm_z_deg=83.967, pm_az_z_deg=58.343
row function_typical, met: 100.001 mV (at least 99, at most 101) at tt_rc_low
row function_corners, met: 100.001 mV (at least 99, at most 101) at tt_rc_low
row phase_margin, met: 89.3022 deg (at least 60) at tt_rc_low
row phase_margin_autozero, met: 63.2792 deg (at least 45) at tt_rc_low
row phase_margin_buffer, met: 80.966 deg (at least 60) at tt_rc_low
row startup, met: 0 % (at most 5) at tt_rc_low tramp=10u; 4 values from 0 to 0
row supply_current, met: 17.8474 uA (at most 25) at tt_rc_low
row phase_margin_z, met: 83.9666 deg (at least 60) at tt_rc_low
row phase_margin_autozero_z, met: 58.3428 deg (at least 45) at tt_rc_low
Not a sign-off. Configured netlists; runs in build/records/crossings_tt_rc_low/spec
```

