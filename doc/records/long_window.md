# Longest window

Written by benches/records.tcl (make long-window) from benches/records.toml. Do not edit.

Two conversions of +-200 mV from 0.9 V with a stimulation window of 255 clocks (12.75 ms), at ff_hot, where the islands leak most.

```
level 0.90 V step  +200.0 mV: pin +199.9799 mV, reading +199.9708 mV, at VOUT +199.8334 mV, error 0.0090 mV, settling 0.0008 mV
level 0.90 V step  -200.0 mV: pin -199.9838 mV, reading -199.8800 mV, at VOUT -199.8896 mV, error 0.1038 mV, settling 0.0000 mV
```

```
conv ff_hot: gain=2.3993, err_mv=0.0090368..0.10383, settle_mv=4.2572e-05..0.0008089
row gain, met on the schematic: 2.39932 V/V (at least 2.376, at most 2.424) at ff_hot
row settling, met on the schematic: 0.0008089 mV (at most 0.5) at ff_hot; 2 values from 4.2572e-05 to 0.0008089
row error_stretch, met on the schematic: 0.103835 mV (at most 0.5) at ff_hot; 2 values from 0.0090368 to 0.10383
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/long_window/spec
```
