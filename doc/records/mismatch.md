# Mismatch, 100 seeds

Written by benches/records.tcl (make mismatch) from benches/records.toml. Do not edit.

Four conversions (+-200 mV from 0.4 and 1.4 V) at tt, each at 100 fixed mismatch seeds.

```
conv tt: gain=2.3992..2.3994, err_mv=0.0082101..0.10773, settle_mv=1.4292e-05..0.14341
conv tt mismatch: gain=2.3975..2.4011(sigma 0.000644), err_mv=0.00050974..0.25936(sigma 0.0562), settle_mv=2.1433e-09..0.25511(sigma 0.0454)
row gain, met on the schematic: 2.3992 V/V (at least 2.376, at most 2.424) at tt; 2 values from 2.3992 to 2.3994
row error, met on the schematic: 0.259355 mV (at most 1) at tt sample 77; 400 values from 0.00050974 to 0.25936
row settling, met on the schematic: 0.143405 mV (at most 0.5) at tt; 4 values from 1.4292e-05 to 0.14341
row error_stretch, met on the schematic: 0.107735 mV (at most 0.5) at tt; 4 values from 0.0082101 to 0.10773
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/mismatch/spec
```

| Error (mV) | Conversions |
|---|---|
| 0.00 to 0.05 | 142 |
| 0.05 to 0.10 | 121 |
| 0.10 to 0.15 | 86 |
| 0.15 to 0.20 | 41 |
| 0.20 to 0.25 | 8 |
| 0.25 to 0.30 | 2 |
