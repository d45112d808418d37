# Mismatch, 100 seeds

Written by benches/records.tcl (make mismatch) from benches/records.toml. Do not edit.

Four conversions (+-200 mV from 0.4 and 1.4 V) at tt, each at 100 fixed mismatch seeds.

```
conv tt: gain=2.3994..2.3996, err_mv=0.008314..0.10012, settle_mv=8.1786e-07..0.0067144
conv tt mismatch: gain=2.3983..2.401(sigma 0.000575), err_mv=0.00066697..0.19935(sigma 0.049), settle_mv=2.1436e-09..0.034572(sigma 0.00604)
row gain, met on the schematic: 2.39935 V/V (at least 2.376, at most 2.424) at tt; 2 values from 2.3994 to 2.3996
row error, met on the schematic: 0.199351 mV (at most 1) at tt sample 30; 400 values from 0.00066697 to 0.19935
row settling, met on the schematic: 0.0067144 mV (at most 0.5) at tt; 4 values from 8.1786e-07 to 0.0067144
row error_stretch, met on the schematic: 0.100117 mV (at most 0.5) at tt; 4 values from 0.008314 to 0.10012
Not a sign-off. Schematic of seccds_buf, seccds_caps; runs in build/records/mismatch/spec
```

| Error (mV) | Conversions |
|---|---|
| 0.00 to 0.05 | 158 |
| 0.05 to 0.10 | 121 |
| 0.10 to 0.15 | 91 |
| 0.15 to 0.20 | 30 |
