# Longest window

Written by benches/records.tcl (make long-window) from benches/records.toml. Do not edit.

Two conversions of +-200 mV from 0.9 V with a stimulation window of 255 clocks (12.75 ms), at ff_hot, where the islands leak most.

```
level 0.90 V step  +200.0 mV: pin +199.9814 mV, reading +199.5075 mV, at VOUT +199.3709 mV, error 0.4739 mV, settling 0.0005 mV, pin moved 3.03 mV as S1a closed
level 0.90 V step  -200.0 mV: pin -199.9877 mV, reading -200.3681 mV, at VOUT -200.3777 mV, error 0.3803 mV, settling 0.0006 mV, pin moved 0.27 mV as S1a closed
```

```
conv ff_hot: gain=2.3994, err_mv=0.38033..0.47392, settle_mv=0.00050724..0.00063988
row gain, met on the schematic: 2.39944 V/V (at least 2.376, at most 2.424) at ff_hot
row settling, met on the schematic: 0.000639876 mV (at most 0.5) at ff_hot; 2 values from 0.00050724 to 0.00063988
row error_stretch, met on the schematic: 0.473916 mV (at most 0.5) at ff_hot; 2 values from 0.38033 to 0.47392
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/long_window/spec
```
