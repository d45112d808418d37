# seccds

seccds is a charge-balance monitor for the biphasic current stimulator of an implantable neurostimulator, on SKY130 at 1.8 V. After each biphasic pulse it reads the change in voltage across the 1 uF DC-blocking capacitor and presents it to the chip's 12-bit ADC as VOUT = VREF - 2.4 dV. The OTA's offset is removed in the circuit by correlated double sampling, so the block needs no trim. A residue of 2 mV, left by a 1% source-to-sink mismatch at 200 nC, reads as 4.8 mV below the 0.9 V reference.

With ZMODE high the same conversion measures the electrode's access resistance instead. The stimulator sends a biphasic probe of a known current I with the isolation switch closed, the two samples are taken 2 clocks into each 4-clock phase, so the blocking capacitor's voltage is the same at both, and a 10-unit capacitor C3z beside C3 lowers the gain to G_Z = -0.4, so that R = (VREF - VOUT)/(2 |G_Z| I).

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
 S ─ Szs ─ s' ══ C3z ══ n' ─ Szn ─ N3     Szs, Szn closed while ZMODE is high,
                                          s' and n' held at VREF while it is low
 bias ─> OTA, BUF       seccds_seq ─> every switch, ZMODE, EN, STIM, PHASE, VALID, BUSY
```

C1a samples the pin before the pulse and C1b after it. In the transfer the pin drives both, and the two islands share charge through C2. In the amplify step C2 discharges onto C3 around the OTA, which was autozeroed in every other step, so the gain is G = -C1 C2/(C3 (2 C2 + C1)) = -2.4 with C1:C1:C2:C3 = 40:40:30:5.

The islands' loads would change the gain. C2's metal3 plate sits on island b, which moves by 0.3 dV in the transfer, and the switches and wire on c2_a carry island a's 0.7 dV excursion into S. Fourteen of C1a's 16 units put their metal3 plate on island a, whose load lowers the gain by the amount that the drawn array's 26 fF on c2_a and 30 and 74 fF on island b raise it, beside the nine switch gates that each island carries, so the effective ratio stays 40:40:30:5 over the corners. The balance comes from the extracted array.

Each plate's load to every net but its own capacitor's other plate, in fF, as the schematic estimated it before the array was drawn and as Magic extracted it from the drawn array (summed from the array's extracted netlist in the sign-off run). The extraction also adds 5.8 to 6.0% between the two plates of each of C1a, C1b, C2, C3 and C3z, nearly alike, so the ratio stands.

| Net | Estimated | Extracted |
|---|---|---|
| pin_a (C1a's pin plate) | 45.7 | 67.9 |
| ref_a (island a) | 31.4 | 108.5 |
| pin_b (C1b's pin plate) | 73.1 | 104.2 |
| ref_b (island b) | 4 | 30.0 |
| c2_a (island a in the transfer, S in the amplify step) | 4 | 26.2 |
| c2_b (island b) | 54.8 | 73.9 |
| S | 3 | 9.7 |
| n3 | 9.1 | 18.1 |
| c3z_s | 3 | 73.6 |
| c3z_n | 45.7 | 102.9 |

S carries 9.1 fF to VSS inside the array alone, against the plan's budget of under 10 fF from S to substrate for the whole cell (seccds architecture, section Top level), so the top level's S wire, which is not drawn yet, has under 1 fF left.

| Cell | File | Content | View |
|---|---|---|---|
| seccds_bias | ip/seccds_bias.spice | weak-inversion beta multiplier with a res_high_po resistor, start-up, EN power-down, 0.5 uA to the OTA and to the buffer | drawn, layout/seccds_bias.tcl |
| seccds_ota | ip/seccds_ota.spice | two-stage Miller OTA, NMOS input pair, pfet_01v8_lvt loads, 7 pF MIM Miller capacitor, 4 pF MIM band limit on the output, RC filter on the nfet bias gates | drawn, layout/seccds_ota.tcl |
| seccds_tg | ip/seccds_tg.spice | transmission gate with its own inverter, one geometry for all 45 positions (S1a, S1b, S1ae and S1be are eight gates each, so that the sampling path lags the pin by under 0.5 us at ss_cold) | drawn, layout/seccds_tg.tcl |
| seccds_buf | ip/seccds_buf.spice | unity-gain two-stage buffer with complementary lvt input pairs, two units a side, for the 4 pF ADC load | drawn, layout/seccds_buf.tcl |
| seccds_caps | ip/seccds_caps.spice | C1a, C1b, C2, C3 and C3z in 0.375 pF cap_mim_m3_1 units, in one array inside a ring of dummy units | drawn, layout/seccds_caps.tcl |
| seccds, seccds_core | ip/seccds.spice | top level, switch network and the ZMODE inverter; the core has the loop nodes and each block's supply on ports for the benches | schematic |
| seccds_seq | rtl/seccds_seq.sv | phase sequencer, run in ngspice through d_cosim by rtl/seccds_seq_cosim.sv | RTL, routed by flow/seccds_seq.tcl |
| seccds_model | model/seccds_model.sv | real-number model of the IP for chip simulation | SystemVerilog |

Every analog block is drawn by a Magic script that places the kit's device generators through the drawing steps in layout/draw.tcl. The OTA's input pair is common-centroid, its load, driver and current-source units are interdigitated in rows with dummies at the ends, its resistor segments lie side by side between dummies, and its filter and band-limiting capacitors stand beside the Miller capacitor. The bias's 1:8 nfet array is a 3x3 array around its reference unit inside a ring of tied-off dummies, its pfet mirror is interdigitated, and its resistor is folded into fifteen 40 um segments beside the array, between dummies. The switch's body rings are contacted to VSS and VDD on the sides away from A and B. The buffer's two input pairs are drawn ABBA with dummies, the pfet pair in its own n-well on tail_p, its mirrors and folding sources interdigitated with dummies at the row ends, and a VSS guard bar between the input pairs and the output stage. The capacitor array holds its 56 units on a 17.7 by 16.8 um pitch inside a ring of 34 dummy units tied to VSS. C1a and C1b take four rows in the order a b b a, and C2, C3 and C3z take the three rows on the edge that will face the OTA, each symmetric about the array's centre line. The island nets carry no routing metal3, each unit lies under one metal5 line of each of its nets so that every unit carries the same excess, and VSS shields run between the rows. `make layout` writes the GDS to build/layout, and doc/plots/layout_png.py draws the pictures below.

| seccds_caps (189.4 x 160.6 um) | seccds_ota (133.1 x 105.8 um) | seccds_buf (73.1 x 46.0 um) | seccds_bias (82.1 x 47.5 um) | seccds_tg (4.1 x 5.6 um) |
|---|---|---|---|---|
| ![array](doc/plots/seccds_caps.png) | ![OTA](doc/plots/seccds_ota.png) | ![buffer](doc/plots/seccds_buf.png) | ![bias](doc/plots/seccds_bias.png) | ![switch](doc/plots/seccds_tg.png) |

| Block | Area before (um2) | Area now (um2) | Change |
|---|---|---|---|
| seccds_caps | not drawn | 30,410 (189.4 x 160.6 um) | drawn, 10,270 of it MIM plate |
| seccds_ota | 17,379 (166.4 x 104.5 um) | 14,078 (133.1 x 105.8 um) | capacitors stacked beside the Miller capacitor |
| seccds_buf | not drawn | 3,363 (73.1 x 46.0 um) | drawn |
| seccds_bias | 8,401 (66.8 x 125.7 um) | 3,899 (82.1 x 47.5 um) | resistor folded beside the 1:8 array |
| seccds_tg | 23.1 (4.1 x 5.6 um) | 23.1 (4.1 x 5.6 um) | body rings contacted inside the same outline |

The areas now are signoff's area_um2 figures from each block's own configuration, and those before were read off the GDS that the earlier scripts drew.

## Results

Figures from `signoff run signoff/seccds.toml` on a clean clone (`.ci/run`); the Where column of the two slack rows names the flow script's own corner and check, where signoff prints tt. All five analog blocks, the capacitor array, the OTA, the buffer, the bias and every switch, are simulated from their extracted layout, and only the wires between the blocks in seccds_core are estimated loads (ip/seccds.spice). No row is marked "on the schematic". The error row holds 10 mismatch seeds at each corner. Every configuration ended SIGNOFF PASS, and signoff/pending is empty.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain magnitude, (Vout(+dV) - Vout(-dV))/(2 dV) for dV of 10 to 200 mV | at least 2.376, at most 2.424 | 2.3987 | V/V | ss_cold | 2.3987 | 2.3997 | met |
| Input-referred error, untrimmed, for every listed dV and pre-pulse level | at most 1 | 0.27546 | mV | ss_cold sample 2 | 1.1289e-05 | 0.27546 | met |
| Output settling error at the end of phi3, input-referred | at most 0.5 | 0.096423 | mV | ss_cold | 2.256e-09 | 0.096423 | met |
| Input-referred error at every corner, without mismatch | at most 0.5 | 0.17379 | mV | ff_hot | 0.0013671 | 0.17379 | met (stretch) |
| Reading of a +100 mV step through the bench stimulator, typical corner | at least 99, at most 101 | 99.996 | mV | tt | 99.996 | 99.996 | met |
| Reading of a +100 mV step through the bench stimulator | at least 99, at most 101 | 99.949 | mV | ss_cold | 99.949 | 100.05 | met |
| OTA phase margin in the phi3 feedback configuration | at least 60 | 88.629 | deg | ff_hot | 88.629 | 101.89 | met |
| OTA phase margin in unity-gain autozero with the sampling capacitors | at least 45 | 64.662 | deg | ff_hot | 64.662 | 64.872 | met |
| Output buffer phase margin at unity gain with the 4 pF ADC load | at least 60 | 70.905 | deg | ff_hot | 70.905 | 103.25 | met |
| Bias current 100 us after each supply ramp, against its forced-on value | at most 5 | 0 | % | tt tramp=10u | 0 | 0 | met |
| Supply current while converting | at most 25 | 15.154 | uA | tt | 15.154 | 15.154 | met |
| Supply current with EN low | at most 200 | 127.34 | nA | ff_hot | 127.34 | 127.34 | met |
| Real-number model against the transistors at dV = +100 mV, output-referred | at most 2 | 0.047456 | mV | ff_hot | 0.017328 | 0.047456 | met |
| Self-checking sequencer bench against the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 2.364 | ns | slow, reset bound | 2.364 | 2.364 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.1161 | ns | fast, reset removal | 0.1161 | 0.1161 | met |
| Routing and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred noise in uVrms, estimated from .noise | at most 100 | 230.57 | uV | ff_hot | 160.4 | 230.57 | missed (stretch) |
| Electrode resistance read with the datasheet's one G_Z, 200 ohm to 5 kohm, 0.9 and 1.1 uF, dV of 0.4 to 1.0 V and a 1% phase-current mismatch, error | at most 1 | 0.2304 | % | ss_cold | 0.019552 | 0.2304 | met |
| Pin inside VSS - 0.1 V to VDD + 0.1 V while an open lead (10 Mohm) is probed, least margin | at least 0 | 94.528 | mV | ff_hot | 94.528 | 97.099 | met |
| Input-referred error of a +10 mV charge-balance conversion after an open-lead probe | at most 1 | 0.063075 | mV | ff_hot | 0.018808 | 0.063075 | met |
| OTA phase margin in the phi3 feedback configuration with C3 and C3z | at least 60 | 82.896 | deg | ss_cold | 82.896 | 84.628 | met |
| OTA phase margin in unity-gain autozero with C3z on the summing node | at least 45 | 59.926 | deg | tt | 59.926 | 64.256 | met |
| Lag of C1a and C1b behind a pin ramp through the pin and plate switches, every pin level from 0.2 to 1.6 V | at most 0.5 | 0.40855 | us | ss_cold | 0.0065988 | 0.40855 | met |
| Gain magnitude of the real-number model, from its block simulations at the corner | at least 2.376, at most 2.424 | 2.3983 | V/V | ss_cold | 2.3983 | 2.3985 | met |

The buffer's margin row loads VOUT with the 4 pF through one seccds_tg gate, as the ADC's sampling switch, so at ss_cold, where that gate is 212 kohm, the buffer sees little of the load.

The noise is an estimate from .noise of each network that a switch freezes, weighted to the input (benches/noise.sp), since ngspice has no periodic noise analysis. The capacitors' kT/C gives about 85 uVrms, and the OTA's noise, sampled four times before the ADC takes VOUT, gives the rest. The stretch row is missed, and doc/failures.md records three tries and why 100 uVrms is out of reach within the 25 uA supply row.

The last seven rows are the project's own, beyond the specification: the impedance mode's reading, open lead and loops, the sampling path's lag, and the model's own gain. The flow rows are judged at the nominal corner by signoff, and the flow script takes each figure as the worst over its slow and fast Liberty corners. It prints the clock group's slack apart, 24,988 ns of setup at slow and 0.150 ns of hold at fast, so the worst figures are the reset's max_delay bound and its removal check.

With EN low at ff_hot, the idle bench breaks the current down as 0.06 nA in the bias, 2.4 nA in the OTA, 0.04 nA in the buffer and 124.9 nA in the 45 switches, nearly all of it in the six inverters whose control is high in idle, about 21 nA each.

Each drawn block also has its own configuration of kind analog (signoff/seccds_ota.toml, seccds_bias.toml, seccds_tg.toml, seccds_buf.toml and seccds_caps.toml), which checks DRC and LVS and holds one row on that block's extracted netlist: the OTA's and the buffer's phase margins, the bias's start-up and, for the switch and for the array, the reading of +100 mV through the whole circuit with only that block drawn. The records outside CI are in doc/records: the crossings of the specification's ranges, 100 mismatch seeds, the longest window, the first conversions after power-up and the model's linearity. doc/datasheet.md is the user's guide, with the electrical characteristics and their sources.

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog supply |
| VSS | ground | 0 V | |
| VIN | input | 0.2 to 1.6 V | electrode node, through the stimulator's isolation switch |
| VREF | input | 0.9 V | reference, the ADC's mid-scale |
| VOUT | output | 0.42 to 1.38 V | to the ADC's 4 pF sampling capacitor |
| EN | input | VSS to VDD | 1 powers the bias, OTA and buffer; from seccds_seq's ip_en |
| PHI1A, PHI1A_BOT, PHI1B, PHI1B_BOT, PHI2, PHI3, PHI_AZ, PHI_C2 | input | VSS to VDD | switch controls from seccds_seq |
| ZMODE | input | VSS to VDD | 1 selects the impedance mode; from seccds_seq's ip_zmode, static during a conversion |

EN, ZMODE and the eight controls are driven from the IP's own VDD, by seccds_seq's output cells on that supply or by level shifters to it, because a lower high level lets the pfets of the switch inverters whose control is high in idle conduct.

The sequencer runs on a 20 kHz clock. Its inputs are clk, rst_n, en, trig, zmode and window[7:0], and its outputs are the eight switch controls, STIM (the stimulation window, which also opens the isolation switch in the charge-balance mode), PHASE (the probe's second phase in the impedance mode), VALID (VOUT may be sampled), BUSY, ip_zmode and ip_en. Each rising edge of trig starts one conversion, including a pulse shorter than a clock. An edge is dropped while BUSY is high and until en has been high for 4 rising clock edges. en passes a two-flop synchroniser, and zmode is taken half a clock before the conversion starts and drives the IP's ZMODE until the next one. If en falls before the transfer and inside the stimulation window, STIM (and PHASE) stays high until the window ends and the sequencer then returns to idle. If it falls before the transfer elsewhere, the sequencer returns to idle at once with VALID low. Once the transfer has started, the conversion runs to its end, and ip_en keeps the analog blocks powered until BUSY falls. A conversion takes 13 + window clocks (1.15 ms with a window of 10) in the charge-balance mode and 18 clocks (0.9 ms) in the impedance mode.

## Use

You need ngspice 45 with d_cosim, Icarus Verilog, Yosys with read_slang, Tcl, GNU make, Magic, Netgen, KLayout, OpenROAD and OpenSTA with OpenROAD-flow-scripts in FLOW_HOME, the SKY130 PDK under PDK_ROOT, and the `signoff` command, which judges every figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list in signoff/pending. gnuplot is needed only to redraw the datasheet's plots.

Run one conversion of +100 mV at the typical corner, after drawing the blocks that it simulates from their layout:

```
make conversion
```

The run's deck, log and waveform table (conversions.dat) land in build/signoff/seccds.sim.func/spec/func/tt, and `make conversion CORNER=ss_cold` runs another corner.

Run the impedance-mode probes, the open lead and the conversion after it at one corner:

```
signoff sim signoff/seccds.toml zconv --corner tt
```

Route the sequencer through the stock flow and print its slack and violations:

```
make flow
```

Run the records outside CI (a few minutes each), which write doc/records:

```
make crossings
make mismatch
make long-window
make first-conversion
make linearity
```

Measure the charge that Saz, S3r and the ADC switch leave on their capacitors at one corner:

```
signoff sim signoff/seccds.toml inject --corner ss_cold
```

Redraw the datasheet's plots from a sign-off run and the records:

```
tclsh doc/plots/plots.tcl build/signoff/seccds
```

Run the tests and the sign-off, as CI does:

```
make test
```

`make test` runs the measurement, model, sequencer-log and flow-report tests, the sequencer bench and its reset test, and a synthesis check, prints signoff/pending, and then runs `signoff run` on every configuration in signoff/. The whole-circuit benches run the sequencer through d_cosim, drive the pin from a biphasic stimulator on a ±12 V rail through 1 uF and a tissue resistor, and load VOUT with the 4 pF ADC capacitor through a switch. Each run checks its own stimulus, and fails if the pin step misses the listed step by more than 2% or the stimulator comes within 0.5 V of its rail. The model bench characterises the blocks at the run's corner, runs the real-number model in Icarus and compares it with a whole transistor conversion. The sequencer bench drives the model through conversions and checks every reading and every phase rule, and the flow bench routes the sequencer on sky130hd and times it at the slow and fast corners with a 5% derate. The impedance bench runs the probes of its case list, checks each against the current rule, and reads the resistance with the datasheet's one G_Z. Six planted faults must each fail their row: a capacitor ratio slip (C3 one unit too large, in the array's schematic and its layout), which fails both the gain row and the model's gain row, a sequencer that overlaps the transfer with the bottom-plate switch, a sequencer that opens S1be half a clock late in the impedance mode, which fails the impedance row, a bias whose start-up injector never conducts, a switch layout without the strap that ties its inverter's nfet source to the guard ring, which fails LVS, and an array layout whose list of turned units names C2's row where it means the lower C1a row, which fails the array's reading of +100 mV.

The design review and its status are in doc/design_review.rst, and the failures met while building are in doc/failures.md.
