# seccds

seccds is a charge-balance monitor for the biphasic current stimulator of an implantable neurostimulator, on SKY130 at 1.8 V. After each biphasic pulse it reads the change in voltage across the 1 uF DC-blocking capacitor and presents it to the chip's 12-bit ADC as VOUT = VREF - 2.4 dV. The OTA's offset is removed in the circuit by correlated double sampling, so the block needs no trim. A residue of 2 mV, left by a 1% source-to-sink mismatch at 200 nC, reads as 4.8 mV below the 0.9 V reference.

The circuit follows the switched-capacitor gain stage of *Module for Stimuli Control of an Integrated Programmable Current Source for Implantable Medical Devices* (section 3.5, Computation of the Gain, and section 3.6.4, Correlated Double Sampling), with the pre-pulse and post-pulse levels sampled on separate capacitors and a floating transfer capacitor between them.

## Block diagram

```
 VIN ─ S1a ─ A ══ C1a ══ a ─┬─ S1ae ─ OTA out        A' ══ C2 ══ B'
                            └─ S2a ── A'             A' ─ Sc2a ─ S
 VIN ─ S1b ─ B ══ C1b ══ b ─┬─ S1be ─ VREF           B' ─ Sc2b ─ VREF
                            └─ S2b ── B'
 VREF ─ OTA(+)     S ─ OTA(-)      Saz: OTA out ─ S
 OTA out ─ BUF(+)  BUF out = VOUT ─ 4 pF ADC load
 S ══ C3 ══ N3     S3r: N3 ─ VREF       S3: N3 ─ VOUT
 bias ─> OTA, BUF       seccds_seq ─> every switch, STIM, VALID, BUSY
```

C1a samples the pin before the pulse and C1b after it. In the transfer the pin drives both, and the two islands share charge through C2. In the amplify step C2 discharges onto C3 around the OTA, which was autozeroed in every other step, so the gain is G = -C1 C2/(C3 (2 C2 + C1)) = -2.4 with C1:C1:C2:C3 = 40:40:30:5.

| Cell | File | Content |
|---|---|---|
| seccds_bias | ip/seccds_bias.spice | weak-inversion beta multiplier with a res_high_po resistor, start-up, EN power-down, 0.5 uA to the OTA and to the buffer |
| seccds_ota | ip/seccds_ota.spice | two-stage Miller OTA, NMOS input pair, pfet_01v8_lvt loads, MIM Miller capacitor |
| seccds_buf | ip/seccds_buf.spice | unity-gain two-stage buffer with complementary lvt input pairs, for the 4 pF ADC load |
| seccds_tg | ip/seccds_tg.spice | transmission gate with its own inverter |
| seccds_caps | ip/seccds_caps.spice | C1a, C1b, C2 and C3 in 0.375 pF cap_mim_m3_1 units, with their metal3 plate loads |
| seccds | ip/seccds.spice | top level and switch network |
| seccds_seq | rtl/seccds_seq.sv | phase sequencer, run in ngspice through d_cosim by rtl/seccds_seq_cosim.sv |

## Results

Figures from `signoff run signoff/seccds.toml` on a clean clone (`.ci/run`), simulated from the schematic of every block with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted netlist. The run ended SIGNOFF OPEN, and each unmet row is on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain magnitude, (Vout(+dV) - Vout(-dV))/(2 dV) for dV of 10 to 200 mV | at least 2.376, at most 2.424 | 2.4119 | V/V | ff_hot | 2.4085 | 2.4119 | met on the schematic |
| Input-referred error, untrimmed, for every listed dV and pre-pulse level | at most 1 | 1.1544 | mV | ff_hot sample 3 | 0.0051054 | 1.1544 | missed on the schematic |
| Output settling error at the end of phi3, input-referred | at most 0.5 | 0.002965 | mV | tt | 5.4341e-06 | 0.002965 | met on the schematic |
| Input-referred error at every corner, without mismatch | at most 0.5 | 1.091 | mV | ff_hot | 0.040184 | 1.091 | missed on the schematic (stretch) |
| Reading of a +100 mV step through the bench stimulator, typical corner | at least 99, at most 101 | 100.33 | mV | tt | 100.33 | 100.33 | met on the schematic |
| Reading of a +100 mV step through the bench stimulator | at least 99, at most 101 | 100.35 | mV | ff_hot | 100.27 | 100.35 | met on the schematic |
| OTA phase margin in the phi3 feedback configuration | at least 60 | 91.212 | deg | ff_hot | 91.212 | 118.2 | met on the schematic |
| OTA phase margin in unity-gain autozero with the sampling capacitors | at least 45 | 64.722 | deg | ff_hot | 64.722 | 88.825 | met on the schematic |
| Output buffer phase margin at unity gain with the 4 pF ADC load | at least 60 | 73.504 | deg | ff_hot | 73.504 | 106.8 | met on the schematic |
| Bias current 100 us after each supply ramp, against its forced-on value | at most 5 | 0 | % | tt tramp=10u | 0 | 0 | met on the schematic |
| Supply current while converting | at most 25 | 15.434 | uA | tt | 15.434 | 15.434 | met on the schematic |
| Supply current with EN low | at most 200 | 104.02 | nA | ff_hot | 104.02 | 104.02 | met on the schematic |
| Real-number model against the transistors at dV = +100 mV, output-referred | at most 2 |  | mV |  |  |  | not measured |
| Self-checking sequencer bench against the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing and antenna violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Input-referred noise in uVrms, estimated from .noise | at most 100 | 477.9 | uV | ff_hot | 175.76 | 477.9 | missed on the schematic (stretch) |

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog supply |
| VSS | ground | 0 V | |
| VIN | input | 0.2 to 1.6 V | electrode node, through the stimulator's isolation switch |
| VREF | input | 0.9 V | reference, the ADC's mid-scale |
| VOUT | output | 0.42 to 1.38 V | to the ADC's 4 pF sampling capacitor |
| EN | input | logic | 1 powers the bias, OTA and buffer |
| PHI1A, PHI1A_BOT, PHI1B, PHI1B_BOT, PHI2, PHI3, PHI_AZ, PHI_C2 | input | logic | switch controls from seccds_seq |

The sequencer runs on a 20 kHz clock. Its inputs are clk, rst_n, en, trig and window[7:0], and its outputs are the eight switch controls, STIM (the stimulation window, which also opens the isolation switch), VALID (VOUT may be sampled) and BUSY. Each rising edge of trig starts one conversion, including a pulse shorter than a clock. An edge is dropped while BUSY is high and until en has been high for 4 rising clock edges. If en falls in the stimulation window, STIM stays high until the window ends and the sequencer then returns to idle. If en falls elsewhere, it returns to idle at once with VALID low. A conversion takes 13 + window clocks (1.15 ms with a window of 10).

## Use

You need ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Tcl, GNU make, the SKY130 PDK under PDK_ROOT, and the `signoff` command, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in signoff/pending.

Run one conversion of +100 mV at the typical corner:

```
make conversion
```

Run the tests and the sign-off, as CI does:

```
make test
```

`make test` runs the measurement tests, the sequencer testbench and a synthesis check, prints signoff/pending, and then runs `signoff run` on every configuration in signoff/. The whole-circuit benches run the sequencer through d_cosim, drive the pin from a biphasic stimulator on a ±12 V rail through 1 uF and a tissue resistor, and load VOUT with the 4 pF ADC capacitor through a switch. Each run checks its own stimulus, and fails if the pin step misses the listed step by more than 2% or the stimulator comes within 0.5 V of its rail.

The design review and its status are in doc/design_review.rst, and the failures met while building are in doc/failures.md.
