# Linearity from the model

Written by benches/records.tcl (make linearity) from benches/records.toml. Do not edit.

The real-number model converts dV from -300 to +300 mV in 1 mV steps from 0.4, 0.9 and 1.4 V, driven by the sequencer's RTL. At each corner its parameters come from the model bench's block simulations (every analog block from its extracted layout). The reading is (VREF - VOUT)/2.4 at VALID's falling edge. Note that the model does not limit VOUT, so steps beyond +-200 mV, where VOUT leaves 0.42 to 1.38 V, show the ideal line.

| Corner | Level (V) | Gain | Offset (mV) | Deviation from the line (uV) | Worst error, +-200 mV (mV) | Worst error, +-300 mV (mV) |
|---|---|---|---|---|---|---|
| tt | 0.4 | 2.39897 | -0.0207 | 0.00 | 0.1065 | 0.1494 |
| tt | 0.9 | 2.39897 | -0.0207 | 0.00 | 0.1065 | 0.1494 |
| tt | 1.4 | 2.39897 | -0.0207 | 0.00 | 0.1065 | 0.1494 |
| ss_cold | 0.4 | 2.39894 | -0.0256 | 0.00 | 0.1140 | 0.1582 |
| ss_cold | 0.9 | 2.39894 | -0.0256 | 0.00 | 0.1140 | 0.1582 |
| ss_cold | 1.4 | 2.39894 | -0.0256 | 0.00 | 0.1140 | 0.1582 |
| ff_hot | 0.4 | 2.39883 | -0.0122 | 0.00 | 0.1101 | 0.1590 |
| ff_hot | 0.9 | 2.39883 | -0.0122 | 0.00 | 0.1101 | 0.1590 |
| ff_hot | 1.4 | 2.39883 | -0.0122 | 0.00 | 0.1101 | 0.1590 |

The offset is the line's input-referred intercept and the deviation is output-referred. The sweep's readings are in build/records/linearity_CORNER.txt (level, step in mV, input-referred error in mV), which the datasheet's plots read.
