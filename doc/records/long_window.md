# Longest window

Written by benches/records.tcl (make long-window) from benches/records.toml. Do not edit.

Two conversions of +-200 mV from 0.9 V with a stimulation window of 255 clocks (12.75 ms), at ff_hot, where the islands leak most.

```
level 0.90 V step  +200.0 mV: pin +199.9799 mV, error 0.0740 mV, settling 0.0864 mV
level 0.90 V step  -200.0 mV: pin -199.9838 mV, error 0.0367 mV, settling 0.0026 mV
```

```
conv ff_hot: gain=2.3993, err_mv=0.036743..0.074045, settle_mv=0.0025966..0.086353
row gain, met on the schematic: 2.39934 V/V (at least 2.376, at most 2.424) at ff_hot
row settling, met on the schematic: 0.0863529 mV (at most 0.5) at ff_hot; 2 values from 0.0025966 to 0.086353
row error_stretch, met on the schematic: 0.074045 mV (at most 0.5) at ff_hot; 2 values from 0.036743 to 0.074045
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/long_window/spec
```
