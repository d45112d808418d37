# seccds charge-balance monitor

seccds tells you how much charge a biphasic stimulation pulse left on the electrode's 1 uF DC-blocking capacitor. It samples the electrode node before the pulse and again after it, and presents the difference to your 12-bit ADC as

VOUT = VREF - 2.4 dV,

where dV is the change in the electrode node's voltage. A 1% source-to-sink mismatch at 200 nC leaves 2 mV on the capacitor, which reads as 4.8 mV below the 0.9 V reference. The OTA's offset is removed in the circuit by correlated double sampling, so you need no trim. The monitor runs from 1.62 to 1.98 V and 0 to 70 C on SKY130, and draws 15.2 uA while it converts. In its impedance mode (section Impedance mode) the same circuit reads the electrode's access resistance from a biphasic probe current.

## Reading the output

Take the ADC sample when VALID falls and compute

dV = (VREF - VOUT) / 2.4.

A positive dV means that the pulse left the electrode node higher than it found it. The nominal output range is 0.42 to 1.38 V, which covers dV from -200 to +200 mV around a 0.9 V reference. The reading needs no calibration. Every figure in the tables below is untrimmed.

## Block diagram

```
 VIN ─ S1a ─ A ══ C1a ══ a ─┬─ S1ae ─ OTA out        A' ══ C2 ══ B'
                            └─ S2a ── A'             A' ─ Sc2a ─ S
 VIN ─ S1b ─ B ══ C1b ══ b ─┬─ S1be ─ VREF           B' ─ Sc2b ─ VREF
                            └─ S2b ── B'
 VREF ─ OTA(+)     S ─ OTA(-)      Saz: OTA out ─ S
 OTA out ─ BUF(+)  BUF out = VOUT ─ 4 pF ADC load
 S ══ C3 ══ N3     S3r: N3 ─ VREF       S3: N3 ─ VOUT
 S ─ Szs ─ s' ══ C3z ══ n' ─ Szn ─ N3     Szs, Szn closed while ZMODE is high,
                                          s' and n' held at VREF while it is low
 bias ─> OTA, BUF       seccds_seq ─> every switch, ZMODE, EN, STIM, PHASE, VALID, BUSY
```

C1a (6 pF) samples the pin before the pulse with its other plate on the autozeroed OTA's output, and C1b (6 pF) samples it after the pulse against VREF. In the transfer the pin drives both, and the two islands share charge through the floating C2 (4.5 pF). In the amplify step C2 discharges onto C3 (0.75 pF) around the OTA, and the buffer inside the same loop drives VOUT, so the OTA's and the buffer's offsets drop out. The gain is C1 C2/(C3 (C1 + 2 C2)) = 2.4.

The analog IP (cell seccds) contains the bias, the OTA, the buffer, the capacitor array and 45 transmission gates. S1a, S1b, S1ae and S1be are eight gates each, so that C1 follows a moving pin within 0.41 us even at ss_cold, where one gate is 212 kohm at mid-rail. The sequencer (seccds_seq) is synthesisable SystemVerilog that you place in your digital domain on the 20 kHz clock, with its output cells on the IP's VDD (section Pins).

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog supply |
| VSS | ground | 0 V | |
| VIN | input | 0.2 to 1.6 V | electrode node, through your isolation switch, which must be open while STIM is high in the charge-balance mode and closed in the impedance mode |
| VREF | input | 0.9 V | reference, normally the ADC's mid-scale; drive it with 200 ohm or less |
| VOUT | output | 0.42 to 1.38 V | to the ADC's sampling capacitor (4 pF) |
| EN | input | VSS to VDD | 1 powers the bias, OTA and buffer; connect to seccds_seq's ip_en |
| PHI1A, PHI1A_BOT, PHI1B, PHI1B_BOT, PHI2, PHI3, PHI_AZ, PHI_C2 | input | VSS to VDD | switch controls from seccds_seq |
| ZMODE | input | VSS to VDD | 1 selects the impedance mode; connect to seccds_seq's ip_zmode |

Drive EN, ZMODE and the eight controls from the IP's own VDD, by seccds_seq's output cells on that supply or by level shifters to it. A high level below VDD, as from 1.8 V logic while the IP runs at 1.98 V, lets the pfets of the six switch inverters whose control is high in idle conduct, and the disabled current rises well above its figure in the electrical characteristics.

| Sequencer port | Direction | Description |
|---|---|---|
| clk | input | 20 kHz clock |
| rst_n | input | asynchronous reset, active low, released through a two-flop synchroniser |
| en | input | enable, through a two-flop synchroniser |
| trig | input | asynchronous; each rising edge starts one conversion |
| zmode | input | 1 for an impedance probe, synchronous to clk, taken half a clock before a conversion starts |
| window[7:0] | input | stimulation window in clocks (0 counts as 1), synchronous to clk, read when a conversion starts; ignored in the impedance mode |
| phi1a to phi_c2 | output | the eight switch controls, to the IP's pins of the same names |
| stim | output | stimulation window; your stimulator fires its biphasic pulse and holds the isolation switch open while it is high |
| valid | output | VOUT may be sampled; sample on its falling edge |
| busy | output | a conversion is running |
| phase | output | the probe's second phase in the impedance mode; your stimulator reverses its current on its rising edge |
| ip_zmode | output | the zmode of the running or last conversion, to the IP's ZMODE |
| ip_en | output | to the IP's EN; the synchronised en one clock later, and high from the transfer until busy falls |

## Conversion timing

Each rising edge of trig starts one conversion once en has been high for 4 rising clock edges. The edge is captured asynchronously, so a pulse shorter than a clock counts, and a trig held high starts only one conversion. An edge is ignored while busy is high. Controls change on both clock edges, so each gap below is half a clock (25 us). A conversion takes 13 + window clocks, 1.15 ms with a window of 10.

| Step | Length (clocks) | Switches closed | Outputs |
|---|---|---|---|
| idle | until trig | Saz, S3r, Sc2a, Sc2b | |
| sample before | 3 | S1a (PHI1A), S1ae (PHI1A_BOT) in the first 2 clocks, idle set | busy |
| gap | 1/2 | idle set | busy |
| stimulation window | window | idle set | busy, stim |
| pin settling | 1 | idle set | busy |
| sample after | 3 | S1b (PHI1B), S1be (PHI1B_BOT) in the first 2 clocks, idle set | busy |
| gap | 1/2 | Saz, S3r | busy |
| transfer | 1 | S1a and S1b (PHI2), S2a, S2b, Saz, S3r | busy |
| gap | 1/2 | Saz, S3r | busy |
| gap | 1/2 | none | busy |
| amplify | 2 | S3, Sc2a, Sc2b | busy, valid in the second clock |
| hold | 1/2 | S3, Sc2a, Sc2b | busy |
| gap | 1/2 | Sc2a, Sc2b | busy |

Your stimulator must finish its pulse within the window, and the electrode node must settle within the following clock, because C1b samples it from then on.

en passes a two-flop synchroniser, so the sequencer acts on it up to two clocks late. The synchronised en is checked again on the edge where stim would rise, so a window never starts after en has fallen. If en falls inside the stimulation window, stim stays high until the window ends, so that a pulse is never cut in half, and the sequencer then returns to idle. If it falls elsewhere before the transfer, the sequencer returns to idle at once with valid low. Once phi2 has risen, the conversion runs to its end whatever en does, and ip_en keeps the analog blocks powered until busy falls, so every valid carries a reading. ip_en follows the synchronised en one clock later.

## Impedance mode

With zmode high, a conversion measures the electrode's access resistance R instead of a charge residue. Your stimulator sends a biphasic probe of programmed current I, cathodic first, with the isolation switch closed: it sinks I while stim is high and phase is low, and sources I while both are high. It must reverse within 0.2 us of phase's rising edge, and its output must stay between VSS and VDD (its compliance is the monitor's own supply). C1a samples the pin 2 clocks into the first phase and C1b 2 clocks into the second. The blocking capacitor holds the same voltage at both instants, because they lie symmetrically about the reversal, so the samples differ by the jump of the tissue resistor's drop, dV = 2 I R. ZMODE places C3z (3.75 pF) beside C3, which lowers the gain to G_Z, so that dV up to 1.2 V stays inside the output range. Compute

R = (VREF - VOUT) / (2 x 0.3985 x I).

0.3985 is the simulated effective |G_Z|, one value for every corner. The capacitor ratio alone gives 0.4, and the islands' plate loads, which are balanced for the charge-balance mode's excursions, take the effective gain, (VREF - VOUT) over the sampled pin step, to 0.3978 to 0.3993 over 200 ohm to 5 kohm and the three corners, with a mean of 0.3984 to 0.3985 at each corner (zconv bench, extracted). Large steps read a little lower and the 200 ohm probes, whose pin ramps fastest between the samples, a little higher.

### Probe timing

Times are in clocks from the rising clock edge where the conversion starts and busy rises.

| Signal | Impedance mode | Charge-balance mode, for comparison |
|---|---|---|
| stim | 0.5 to 8.5 | 3.5 to 3.5 + window |
| phase | 4.5 to 8.5 | low |
| PHI1A, PHI1A_BOT | 1 to 3.5, 1 to 2.5 (C1a samples at 2.5) | 0 to 3, 0 to 2 |
| PHI1B, PHI1B_BOT | 5 to 7.5, 5 to 6.5 (C1b samples at 6.5) | after the window |
| transfer (PHI2) | 13 to 14 | 8 + window to 9 + window |
| valid | 16 to 17 | 11 + window to 12 + window |
| busy falls | 18 | 13 + window |

stim, phase and both sample instants fall on falling clock edges, so the samples lie exactly 2 clocks either side of phase's edge whatever the clock's duty cycle. ip_zmode takes zmode half a clock before the conversion starts and holds it until the next conversion, so C3z's switches never move during one. The window input is ignored in the impedance mode.

### Probe current

In a cathodic-first probe of phase T = 200 us from the pre-pulse level V0, the pin spans V0 - I R - I T/C to V0 + I R, which must stay inside 0.2 to 1.6 V. The largest probe current is therefore the lesser of (V0 - 0.2)/(R + T/C) and (1.6 - V0)/R, with C at its -10% value (0.9 uF). The output range of 0.42 to 1.38 V adds dV = 2 I R of 1.2 V at most. From V0 = 0.9 V:

| R up to | Largest I, pin range | Largest I, output range | dV at the lesser |
|---|---|---|---|
| 200 ohm | 1.66 mA | 3.0 mA | 0.66 V |
| 500 ohm | 0.97 mA | 1.2 mA | 0.97 V |
| 1 kohm | 0.57 mA | 0.6 mA | 1.15 V |
| 2 kohm | 0.32 mA | 0.30 mA | 1.2 V |
| 5 kohm | 0.134 mA | 0.12 mA | 1.2 V |

Start every probe at the smallest current, the one for the largest resistance you expect, and raise it, because a risen impedance is what the mode exists to find. Probe with dV of 0.4 V or more, where the terms below stay well inside 1%.

### Accuracy

The zconv bench probes R of 200 ohm, 1 kohm and 5 kohm through 0.9 and 1.1 uF from V0 = 0.9 V, with dV of 0.4 and 1.0 V where the rule allows and 0.6 V at 200 ohm, and reads each with the one G_Z above. Its stimulator reverses 25 ns after phase's rising edge, and the reading is taken from a 4 pF sample behind one seccds_tg gate, as the ADC's sampling switch, whose turn-off charge raises the reading and is inside the figures below. A probe whose second phase carries 1% less current than the first, about the programmed current, adds (0.01/1.99) T/(2 R C), 0.28% at 200 ohm and 0.9 uF. A reversal d after phase's rising edge moves the blocking capacitor's voltage between the samples by 2 I d/C, which reads R low by about d/(R C), 0.11% for the allowed 0.2 us at 200 ohm and 0.9 uF. The sampling path lags a pin ramp by 0.41 us at most at ss_cold (track bench, at the worst pin level), which reads R low by at most that time over R C, 0.23% at 200 ohm and 0.9 uF.

| Corner | Worst error, 12 probes | Worst error, 1% phase mismatch | Effective G_Z |
|---|---|---|---|
| tt | 0.163% | 0.118% | 0.3979 to 0.3992 |
| ss_cold | 0.108% | 0.230% | 0.3981 to 0.3988 |
| ff_hot | 0.188% | 0.095% | 0.3978 to 0.3993 |

### Open lead

With the lead open (10 Mohm) the probe current has nowhere to go, and the stimulator's output stage holds the pin at VSS in the first phase and at VDD in the second. The samples then differ by about VDD, and VOUT goes to the buffer's lower limit, 0.19 V at tt, 0.25 V at ss_cold and 0.33 V at ff_hot, below the 0.42 V of the output range. Read such a VOUT as out of range. For a probe that follows another conversion, as the zconv bench's open-lead probe follows thirteen others, the pin stayed within 6 mV beyond the rails, no junction of the pin switches conducts the probe, and a +10 mV charge-balance conversion right after the open-lead probe read within 0.07 mV (zconv bench, 134 uA, extracted).

The first probe or conversion after a long idle does not meet this. In idle, island a floats and leakage takes it towards VDD. S1a and S1ae close on the same edge, so island a's step down to the OTA's output couples through C1a onto the pin, which only the electrode or the stimulator holds, and with the lead open that step pulls the pin below VSS.

## Electrical characteristics

VDD = 1.62 to 1.98 V, 0 to 70 C, VREF = 0.9 V, 4 pF on VOUT through one seccds_tg gate, over the corners tt (1.8 V, 37 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 70 C, low resistors and capacitors). "Extracted" means that all five analog blocks, the capacitor array, the OTA, the buffer, the bias and every switch, are simulated from their extracted layout, and only the wires between the blocks are estimated loads, since the top level is not drawn yet. The run is the last `signoff run signoff/seccds.toml` of `.ci/run` on a clean clone, and the error row holds 10 mismatch seeds at each corner.

| Parameter | Min | Typ (tt) | Max | Unit | Conditions | Source |
|---|---|---|---|---|---|---|
| Gain magnitude, (VOUT(-dV) - VOUT(+dV))/(2 dV) | 2.3987 | 2.3994 to 2.3997 | 2.3997 | V/V | dV of 10 to 200 mV from 0.4, 0.9 and 1.4 V | extracted, conv |
| Input-referred error at the ADC sample | | 0.118 | 0.174 | mV | every conv case, nominal; max at ff_hot | extracted, conv |
| Input-referred error at the ADC sample, 10 seeds | | 0.208 | 0.275 | mV | every conv case, 10 mismatch seeds a corner; max at ss_cold | extracted, conv |
| Input-referred error, 100 seeds at tt | | | 0.226 | mV | +-200 mV from 0.4 and 1.4 V | extracted, `make mismatch` |
| Settling at the ADC sample, input-referred | | 0.012 | 0.096 | mV | estimate, see below; max at ss_cold | extracted, conv |
| Reading of +100 mV through 1.1 uF and 5 kohm | 99.949 | 99.996 | 100.047 | mV | from 0.9 V | extracted, func |
| First reading after 20 ms of idle from power-up, error | | 0.008 | 0.056 | mV | +100 mV through 1.1 uF and 5 kohm | extracted, `make first-conversion` |
| Impedance reading error, abs(R_read/R - 1) | | 0.163 | 0.188 | % | 200 ohm to 5 kohm, 0.9 and 1.1 uF, dV of 0.4 to 1.0 V, G_Z = 0.3985, reversal 25 ns after PHASE, read from the 4 pF sample | extracted, zconv |
| Impedance reading error, 1% phase mismatch | | 0.118 | 0.230 | % | 200 ohm, 0.9 uF, 1 mA, reversal 25 ns after PHASE, read from the 4 pF sample; max at ss_cold | extracted, zconv |
| Open lead, VOUT | 0.188 | 0.188 | 0.326 | V | 10 Mohm, 134 uA | extracted, zconv |
| Open lead, pin beyond the rails | | 5.4 | 5.5 | mV | 10 Mohm, 134 uA, a probe that follows another conversion | extracted, zconv |
| Conversion of +10 mV after an open lead, error | | 0.019 | 0.063 | mV | | extracted, zconv |
| Sampling path lag behind a pin ramp | 0.007 | 0.022 | 0.409 | us | worst pin level of 0.2 to 1.6 V; max at ss_cold | extracted, track |
| Phase margin, amplify loop | 88.6 | 89.4 | 101.9 | deg | with switch resistances and the ADC load | extracted, stab |
| Phase margin, amplify loop with C3z | 82.9 | 84.6 | 84.6 | deg | impedance mode | extracted, stab |
| Phase margin, autozero loops | 64.7 | 64.9 | 64.9 | deg | worst of idle, sample and transfer | extracted, stab |
| Phase margin, autozero loops with C3z | 59.9 | 59.9 | 64.3 | deg | impedance mode | extracted, stab |
| Phase margin, buffer at unity gain | 70.9 | 81.1 | 103.3 | deg | 4 pF through one seccds_tg gate | extracted, stab |
| Bias start-up error | | 0 | 0 | % | supply ramps of 10 us to 10 ms, 100 us after the ramp | extracted layout, startup |
| Bias start-up time after EN | 14.6 | 18.5 | 29.3 | us | OTA output within 1 mV | extracted, model bench |
| Supply current, converting | 11.73 | 15.15 | 19.73 | uA | average over a conversion | extracted, func |
| Supply current, EN low | | | 127.3 | nA | ff_hot, 70 C | extracted, idle |
| Input-referred noise | 160 | 204 | 231 | uVrms | estimate from .noise | extracted, noise |
| Model against the transistors, output-referred | 0.017 | 0.017 | 0.047 | mV | +100 mV from 0.9 V | model and extracted circuit, model bench |
| Model gain | 2.3983 | 2.3985 | 2.3985 | V/V | +100 mV from 0.9 V | model, model bench |
| Model gain in the impedance mode | 0.39747 | 0.39773 | 0.39795 | V/V | samples 0.2 V either side of VREF | model, model bench |
| Error at +-200 mV after a 255-clock window | | | 0.483 | mV | ff_hot, 70 C, at the 4 pF sample | extracted, `make long-window` |
| Error at +-200 mV after a 255-clock window, at VOUT | | | 0.614 | mV | ff_hot, 70 C, 6 us before VALID falls | extracted, `make long-window` |
| Sequencer bench failures, unknown outputs after reset | | 0, 0 | | | both modes | RTL in Icarus, seq |
| Sequencer setup slack, hold slack | 2.364, 0.116 | | | ns | worst of every group, slow and fast Liberty corners, 5% derate, 20 kHz | routed netlist, flow |
| Sequencer clock-group setup slack, hold slack | 24,988, 0.150 | | | ns | setup at the slow corner, hold at the fast one; the worst of every group is the reset bound (slow) and removal (fast) | routed netlist, flow |
| Sequencer routing and antenna violations | | 0 | | | | routed layout, flow |

Min and max are over tt, ss_cold and ff_hot, and Typ is the tt figure, the worst of its cases where a row has several. Where a row holds fewer corners, the conditions say so. The error rows take the reading from the ADC's own 4 pF sample, so they include the charge of the ADC's sampling switch, which the reading at VOUT itself does not have. The sample and VOUT 6 us before VALID falls differ by 0.02 to 0.06 mV at tt, 0.04 to 0.06 mV at ss_cold and 0.01 to 0.13 mV at ff_hot, input-referred, the most at ff_hot with VOUT near the bottom of its range (`make first-conversion` at each corner and `make long-window` at ff_hot, extracted).

The noise is an estimate, because ngspice has no periodic noise analysis. The noise bench solves `.noise` for each network that a switch freezes (sample before, sample after, C2's reset, the transfer, C3's reset and the amplify step seen by the ADC), integrates it from 1 kHz up, weights each to the input and adds them in power. The capacitors alone account for about 85 uVrms (kT/C at 70 C). The rest is the OTA's own noise, sampled four times before the ADC takes VOUT, and the buffer's. Each network's frozen noise, output-side, at ff_hot: sample before 91 uV, sample after 29 uV, C2's reset 95 uV, the transfer 20 uV, C3's reset 129 uV and the amplify step 326 uV, weighted by 1, 1, 1.5, 2.5, 1/2.4 and 1/2.4. The 4 pF band limit on the OTA's output and its 7 pF Miller capacitor took the estimate from 293 to 231 uVrms at ff_hot.

The islands leak most at 70 C. A window of 255 clocks (12.75 ms), the longest that window[7:0] allows, gives 0.483 mV of error at +-200 mV at ff_hot at the ADC's sample and 0.614 mV at VOUT itself (`make long-window`, extracted), which keeps every window inside the 1 mV error limit. While stim is high the pin floats behind your isolation switch, and a drifting pin pulls island a through C1a, where the eight open S1ae gates leak its charge, so keep the window as short as your pulse allows. A window of 10 clocks reads 0.17 mV or less at every corner.

With EN low, the disabled current at ff_hot and 70 C is 127.3 nA, of which the 45 switches draw 124.9 nA, the bias 0.06 nA, the OTA 2.4 nA and the buffer 0.04 nA (idle bench, extracted). Nearly all of the switches' share flows in the six inverters whose control is high in idle (Saz, S3r, Sc2a, Sc2b and C3z's hold pair), about 21 nA each through the inverter's off pfet.

## Area

| Block | Size (um) | Area (um2) | Source |
|---|---|---|---|
| seccds_caps | 189.4 x 160.6 | 30,410, of it 10,270 of MIM plate (56 units of 13.54 um and 34 dummy units) | drawn, layout/seccds_caps.tcl |
| seccds_ota | 133.1 x 105.8 | 14,078 | drawn, layout/seccds_ota.tcl |
| seccds_bias | 82.1 x 47.5 | 3,899 | drawn, layout/seccds_bias.tcl |
| seccds_buf | 73.1 x 46.0 | 3,363 | drawn, layout/seccds_buf.tcl |
| seccds_tg, 45 of them | 4.1 x 5.6 each | 1,040 in all | drawn, layout/seccds_tg.tcl |
| the five blocks | | 52,790 | sum of the above |

The areas are signoff's area_um2 figures from each block's own configuration. The top level, which places the blocks and wires them together, is not drawn yet, so the IP's total area is larger than the blocks' sum by its wiring.

## Plots

The error of every conv conversion at the three corners (extracted, the last `signoff run signoff/seccds.toml` of `.ci/run` on a clean clone):

![error against dV](plots/error_vs_dv.png)

One +100 mV conversion through 1.1 uF and 5 kohm at tt (func bench, extracted):

![one conversion](plots/conversion.png)

The error over 100 mismatch seeds at tt, +-200 mV from 0.4 and 1.4 V (`make mismatch`, extracted):

![100-seed histogram](plots/mismatch_histogram.png)

The real-number model against the transistors (`make linearity` for the model, the last `signoff run signoff/seccds.toml` of `.ci/run` on a clean clone for the transistors):

![model against transistors](plots/model_vs_transistors.png)

Both are read at VOUT, the transistors 6 us before VALID falls and the model as it falls. Taking the model's sweep at each conv case's level and step, over the 24 cases the model is within 0.06 mV (tt), 0.13 mV (ss_cold) and 0.08 mV (ff_hot) of the transistors, input-referred, or 0.15 to 0.32 mV at VOUT. Fitted over the 24 cases, the model's gain is within 0.012% of the transistors' at VOUT, and the mean errors of the two differ by 0.013 mV or less, input-referred.

The impedance reading's error against the tissue resistance, with the datasheet's G_Z of 0.3985 (zconv bench, extracted, the same run):

![impedance error](plots/impedance_error.png)

The drawn blocks (`make layout`, doc/plots/layout_png.py):

| seccds_caps | seccds_ota | seccds_buf | seccds_bias | seccds_tg |
|---|---|---|---|---|
| ![array](plots/seccds_caps.png) | ![OTA](plots/seccds_ota.png) | ![buffer](plots/seccds_buf.png) | ![bias](plots/seccds_bias.png) | ![switch](plots/seccds_tg.png) |

`tclsh doc/plots/plots.tcl RUN_FOLDER` redraws the first five from a sign-off run folder, doc/records/mismatch.md and `make linearity`'s sweeps, with gnuplot.

## Real-number model

model/seccds_model.sv models the IP for chip simulation. VIN, VREF and VOUT are real, and EN, ZMODE and the eight controls are logic, as on the IP. IDD is a real output with the supply current. The model follows the circuit's charge equations. C1a and C1b take their charge when PHI1A_BOT and PHI1B_BOT fall, the islands share charge when PHI2 falls (x = C1 dV/(C1 + 2 C2) + Vos, with the island loads), and in PHI3 VOUT settles with a first-order time constant towards VREF - (C2/C3')(x - Vos), reduced by the finite loop gain, where C3' is C3, or C3 + C3z with ZMODE high. It counts control states that its equations do not cover, such as PHI2 with a bottom-plate switch closed or ZMODE changing during a conversion, in `violations`.

Its parameters are the effective capacitances with their plate, switch and wire loads, C3z and the load of its mode switches, the OTA's gain, the loops' time constants in both modes, the offsets, the charge that Saz and S3r leave, the supply currents, the number of switches on each control and the bias start-up time. The model bench (benches/model/model.tcl) measures them at each corner from block simulations of the extracted blocks, writes them as the model's parameter list, runs the model in Icarus on the same pin levels as a whole transistor conversion at +100 mV, and compares the two VOUTs just before VALID falls. It also runs the model in the impedance mode with samples 0.2 V either side of VREF and prints its gain in both modes (model_gain and model_gain_z). Its defaults are typical values. `make linearity` sweeps the model over -300 to +300 mV at each corner (doc/records/linearity.md). The model does not limit VOUT.

## Limitations

- The noise estimate misses the 100 uVrms stretch goal of the specification. It is 160 to 231 uVrms. The capacitors alone account for about 85 uVrms, and reaching 100 uVrms would need a Miller capacitor of 23 pF or more and about 40 uA to keep the loops fast enough, beyond the 25 uA supply row.
- window and zmode must be synchronous to clk. en passes a synchroniser and trig is captured asynchronously.
- The impedance reading assumes the stimulator's probe current is the programmed I. A phase current off by a fraction moves R_read by the same fraction, and a mismatch between the phases adds the term in section Impedance mode.
- If en falls inside an impedance probe, the probe still runs to its end, as a charge-balance window does, and its sampling switches still run with the analog blocks off. That conversion gives no reading.
- The first conversion after power-up or a long idle finds C1's plates where leakage left them. In `make first-conversion`, triggered 20 ms after power-up, S1a's first closing moved the pin by up to 8.9 mV through 5 kohm, and the first reading was within 0.06 mV at every corner. The move grows with the idle time, and after a long idle at 70 C it takes the pin below VSS, in both modes.
- A conversion started while the bias is still starting reads wrongly, and the sequencer prevents it by waiting 4 clocks after en rises (the bias starts within 29 us).
