# First conversions after power-up

Written by benches/records.tcl (make first-conversion) from benches/records.toml. Do not edit.

Two conversions of +-100 mV from 0.9 V through 1.1 uF and 5 kohm, the first triggered 20 ms after power-up, at each corner. Until S1a first closes, C1a's and C1b's plates float and drift with the switches' leakage, so the first closing pulls the pin through the tissue resistance. Each line gives the largest move of the pin in the half clock after S1a closes.

## tt

```
level 0.90 V step  +100.0 mV: pin  +99.9878 mV, reading  +99.9959 mV, at VOUT  +99.9317 mV, error 0.0081 mV, settling 0.0000 mV, pin moved 6.06 mV as S1a closed
level 0.90 V step  -100.0 mV: pin  -99.9891 mV, reading  -99.9458 mV, at VOUT  -99.9694 mV, error 0.0432 mV, settling 0.0007 mV, pin moved 0.42 mV as S1a closed
```

```
conv tt: gain=2.3996, err_mv=0.0081303..0.043209, settle_mv=3.2631e-08..0.00070239
row gain, met: 2.39958 V/V (at least 2.376, at most 2.424) at tt
row settling, met: 0.000702388 mV (at most 0.5) at tt; 2 values from 3.2631e-08 to 0.00070239
row error_stretch, met: 0.0432095 mV (at most 0.5) at tt; 2 values from 0.0081303 to 0.043209
Not a sign-off. Configured netlists; runs in build/records/first_conversion_tt/spec
```

## ss_cold

```
level 0.90 V step  +100.0 mV: pin  +99.9887 mV, reading  +99.9490 mV, at VOUT  +99.9064 mV, error 0.0397 mV, settling 0.0042 mV, pin moved 8.92 mV as S1a closed
level 0.90 V step  -100.0 mV: pin  -99.9889 mV, reading  -99.9962 mV, at VOUT -100.0608 mV, error 0.0073 mV, settling 0.0964 mV, pin moved 0.85 mV as S1a closed
```

```
conv ss_cold: gain=2.3996, err_mv=0.0073328..0.039731, settle_mv=0.0042342..0.096425
row gain, met: 2.39961 V/V (at least 2.376, at most 2.424) at ss_cold
row settling, met: 0.0964253 mV (at most 0.5) at ss_cold; 2 values from 0.0042342 to 0.096425
row error_stretch, met: 0.0397307 mV (at most 0.5) at ss_cold; 2 values from 0.0073328 to 0.039731
Not a sign-off. Configured netlists; runs in build/records/first_conversion_ss_cold/spec
```

## ff_hot

```
level 0.90 V step  +100.0 mV: pin  +99.9907 mV, reading +100.0470 mV, at VOUT  +99.9496 mV, error 0.0562 mV, settling 0.0522 mV, pin moved 7.56 mV as S1a closed
level 0.90 V step  -100.0 mV: pin  -99.9936 mV, reading  -99.9210 mV, at VOUT  -99.9545 mV, error 0.0725 mV, settling 0.0000 mV, pin moved 0.40 mV as S1a closed
```

```
conv ff_hot: gain=2.3998, err_mv=0.056245..0.072537, settle_mv=3.9782e-05..0.052192
row gain, met: 2.3998 V/V (at least 2.376, at most 2.424) at ff_hot
row settling, met: 0.0521921 mV (at most 0.5) at ff_hot; 2 values from 3.9782e-05 to 0.052192
row error_stretch, met: 0.0725369 mV (at most 0.5) at ff_hot; 2 values from 0.056245 to 0.072537
Not a sign-off. Configured netlists; runs in build/records/first_conversion_ff_hot/spec
```

