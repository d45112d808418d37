# Longest window

Written by benches/records.tcl (make long-window) from benches/records.toml. Do not edit.

Two conversions of +-200 mV from 0.9 V with a stimulation window of 255 clocks (12.75 ms), at ff_hot, where the islands leak most.

```
level 0.90 V step  +200.0 mV: pin +199.9813 mV, reading +199.4987 mV, at VOUT +199.3671 mV, error 0.4827 mV, settling 0.0526 mV, pin moved 3.06 mV as S1a closed
level 0.90 V step  -200.0 mV: pin -199.9876 mV, reading -200.3971 mV, at VOUT -200.4059 mV, error 0.4095 mV, settling 0.0007 mV, pin moved 0.30 mV as S1a closed
```

```
conv ff_hot: gain=2.3996, err_mv=0.40948..0.48266, settle_mv=0.00066287..0.052591
row gain, met: 2.39956 V/V (at least 2.376, at most 2.424) at ff_hot
row settling, met: 0.0525911 mV (at most 0.5) at ff_hot; 2 values from 0.00066287 to 0.052591
row error_stretch, met: 0.482662 mV (at most 0.5) at ff_hot; 2 values from 0.40948 to 0.48266
Not a sign-off. Configured netlists; runs in build/records/long_window/spec
```
