# First conversions after power-up

Written by benches/records.tcl (make first-conversion) from benches/records.toml. Do not edit.

Two conversions of +-100 mV from 0.9 V through 1.1 uF and 5 kohm, the first triggered 20 ms after power-up, at each corner. Until S1a first closes, C1a's and C1b's plates float and drift with the switches' leakage, so the first closing pulls the pin through the tissue resistance. Each line gives the largest move of the pin in the half clock after S1a closes.

## tt

```
level 0.90 V step  +100.0 mV: pin  +99.9882 mV, reading +100.0078 mV, at VOUT  +99.9419 mV, error 0.0196 mV, settling 0.0000 mV, pin moved 6.02 mV as S1a closed
level 0.90 V step  -100.0 mV: pin  -99.9891 mV, reading  -99.9202 mV, at VOUT  -99.9447 mV, error 0.0689 mV, settling 0.0029 mV, pin moved 0.37 mV as S1a closed
```

```
conv tt: gain=2.3994, err_mv=0.019616..0.068905, settle_mv=4.5625e-06..0.0029416
row gain, met on the schematic: 2.39941 V/V (at least 2.376, at most 2.424) at tt
row settling, met on the schematic: 0.00294159 mV (at most 0.5) at tt; 2 values from 4.5625e-06 to 0.0029416
row error_stretch, met on the schematic: 0.0689052 mV (at most 0.5) at tt; 2 values from 0.019616 to 0.068905
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/first_conversion_tt/spec
```

## ss_cold

```
level 0.90 V step  +100.0 mV: pin  +99.9888 mV, reading  +99.9544 mV, at VOUT  +99.9121 mV, error 0.0343 mV, settling 0.0032 mV, pin moved 8.69 mV as S1a closed
level 0.90 V step  -100.0 mV: pin  -99.9890 mV, reading  -99.9750 mV, at VOUT -100.0331 mV, error 0.0139 mV, settling 0.0789 mV, pin moved 0.78 mV as S1a closed
```

```
conv ss_cold: gain=2.3994, err_mv=0.013941..0.034345, settle_mv=0.003245..0.078929
row gain, met on the schematic: 2.39942 V/V (at least 2.376, at most 2.424) at ss_cold
row settling, met on the schematic: 0.0789295 mV (at most 0.5) at ss_cold; 2 values from 0.003245 to 0.078929
row error_stretch, met on the schematic: 0.0343448 mV (at most 0.5) at ss_cold; 2 values from 0.013941 to 0.034345
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/first_conversion_ss_cold/spec
```

## ff_hot

```
level 0.90 V step  +100.0 mV: pin  +99.9908 mV, reading +100.0801 mV, at VOUT  +99.9791 mV, error 0.0893 mV, settling 0.0553 mV, pin moved 7.45 mV as S1a closed
level 0.90 V step  -100.0 mV: pin  -99.9936 mV, reading  -99.8717 mV, at VOUT  -99.9066 mV, error 0.1219 mV, settling 0.0000 mV, pin moved 0.38 mV as S1a closed
```

```
conv ff_hot: gain=2.3996, err_mv=0.089292..0.12193, settle_mv=3.6894e-05..0.055302
row gain, met on the schematic: 2.39961 V/V (at least 2.376, at most 2.424) at ff_hot
row settling, met on the schematic: 0.0553018 mV (at most 0.5) at ff_hot; 2 values from 3.6894e-05 to 0.055302
row error_stretch, met on the schematic: 0.121932 mV (at most 0.5) at ff_hot; 2 values from 0.089292 to 0.12193
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/first_conversion_ff_hot/spec
```

