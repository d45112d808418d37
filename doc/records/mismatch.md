# Mismatch, 100 seeds

Written by benches/records.tcl (make mismatch) from benches/records.toml. Do not edit.

Four conversions (+-200 mV from 0.4 and 1.4 V) at tt, each at 100 fixed mismatch seeds.

```
conv tt: gain=2.3992..2.3994, err_mv=0.019748..0.11746, settle_mv=2.4596e-08..0.0021758
conv tt mismatch: gain=2.3981..2.4008(sigma 0.000574), err_mv=0.00095791..0.2155(sigma 0.054), settle_mv=4.6627e-10..0.025067(sigma 0.00379)
row gain, met on the schematic: 2.3992 V/V (at least 2.376, at most 2.424) at tt; 2 values from 2.3992 to 2.3994
row error, met on the schematic: 0.215496 mV (at most 1) at tt sample 98; 400 values from 0.00095791 to 0.2155
row settling, met on the schematic: 0.0021758 mV (at most 0.5) at tt; 4 values from 2.4596e-08 to 0.0021758
row error_stretch, met on the schematic: 0.117461 mV (at most 0.5) at tt; 4 values from 0.019748 to 0.11746
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/mismatch/spec
```

| Error (mV) | Conversions |
|---|---|
| 0.00 to 0.05 | 141 |
| 0.05 to 0.10 | 113 |
| 0.10 to 0.15 | 93 |
| 0.15 to 0.20 | 50 |
| 0.20 to 0.25 | 3 |
