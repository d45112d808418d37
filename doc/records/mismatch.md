# Mismatch, 100 seeds

Written by benches/records.tcl (make mismatch) from benches/records.toml. Do not edit.

Four conversions (+-200 mV from 0.4 and 1.4 V) at tt, each at 100 fixed mismatch seeds.

```
conv tt: gain=2.3991..2.3996, err_mv=0.048282..0.11648, settle_mv=1.2515e-06..0.0069781
conv tt mismatch: gain=2.3979..2.4009(sigma 0.000563), err_mv=0.00036082..0.22628(sigma 0.0477), settle_mv=9.6782e-11..0.036325(sigma 0.00458)
row gain, met: 2.39909 V/V (at least 2.376, at most 2.424) at tt; 2 values from 2.3991 to 2.3996
row error, met: 0.226276 mV (at most 1) at tt sample 84; 400 values from 0.00036082 to 0.22628
row settling, met: 0.00697806 mV (at most 0.5) at tt; 4 values from 1.2515e-06 to 0.0069781
row error_stretch, met: 0.116479 mV (at most 0.5) at tt; 4 values from 0.048282 to 0.11648
Not a sign-off. Configured netlists; runs in build/records/mismatch/spec
```

| Error (mV) | Conversions |
|---|---|
| 0.00 to 0.05 | 125 |
| 0.05 to 0.10 | 138 |
| 0.10 to 0.15 | 103 |
| 0.15 to 0.20 | 31 |
| 0.20 to 0.25 | 3 |
