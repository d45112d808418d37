# Design failures

Each failure met while building seccds, with its cause and the fix.

## Bench stimulator missed a 1 mV step by 3%

The conv bench stopped on its own stimulus check at 0.4 V and -1 mV, where the pin stepped -0.967 mV. The stimulator's 1 us current edges were integrated with a 2 us maximum time step, and the error of 30 pC on a 200 nC phase is 3% of the 0.9 nC that sets a 1 mV step. The edges are now 2.5 us wide, the pulse starts 15 us into the window so that no edge is cut, and the whole-circuit decks use a 1 us maximum step. The same case then stepped -0.996 mV.

## A charge-exact stimulator rang

A stimulator current taken as `ddt()` of the wanted charge would have made every phase exact whatever the time step, but the trapezoidal derivative rang after the first steps of each pulse and reached 60 V across the tissue resistor. The smooth current source with a bounded time step was kept.

## A trig edge before en was ready started a conversion

A trig that rose 2 clocks after en and stayed high started a conversion once en had been high for 4 clocks, because the edge flag waited in the synchroniser. The edge flag is now held clear until en has been high for 4 rising clock edges, so an early edge is dropped even if trig stays high.

## The noise bench had no AC input

`.noise` refused the pin source because it had no AC value, and each network's result was missing. The pin source now has `ac 1`. The bench copies every result into a variable and destroys its plots, so a failed analysis fails the run instead of reusing the previous total.

## The sequencer testbench did not compile in Icarus

Icarus 13 does not support unpacked array parameters, so the table of control names was replaced by a function.

## The first bias resistor gave too much current

With 223 kohm the bias outputs were 0.63 uA at tt instead of 0.5 uA, because the nfets of the beta multiplier sit in moderate inversion and about 72 mV appears across the resistor instead of the 55 mV of the weak-inversion estimate. The resistor is now 280 kohm, which gives 0.497 uA each and 1.49 uA in all.

## The start-up bench rang after the EN edges

With trapezoidal integration and a time step scaled to the ramp, the bias currents rang by 2% after the EN edges, and the restart error read 2.4% at the 1 ms ramp. The start-up bench uses Gear integration, which removed the ringing.

## The OTA's first gain was 79.8 dB

With 4/2 lvt load and driver units the OTA gave 79.8 dB at tt, short of 80 dB, because both stages lacked output resistance. Units of 8/4 give 85.8, 85.7 and 84.3 dB at tt, ss_cold and ff_hot with the output at 0.9 V.

## The autozero margin was 54 degrees at ff_hot

With a 30 kohm nulling resistor the sample-before loop, which drives 11 pF, had 59.5 degrees at tt and 54 at ff_hot. A 60 kohm resistor moves the zero near 0.75 MHz and gives 70 and 65 degrees. A 150 kohm resistor put the zero below the crossover and cost the transfer loop its margin.

## An alter of the loop break hit its DC value

`alter @vbreak_$loop[acmag]` was read by ngspice as an indexed variable, and the second sweep put 1 A of DC into S. The stability bench uses `alter vbreak_$loop acmag = 0`.

## Voltage injection alone showed a false crossing

At ss_cold the summing node is high-impedance behind weak gates, and voltage injection alone showed a second unity crossing near 70 MHz. The stability bench combines voltage and current injection (Middlebrook), which shows one crossing a loop.

## The buffer's margin fell on the resistor and capacitor corners

A 30 um nulling resistor gave 64.4 degrees at ff in the plain model corner but 60.1 degrees at ff_hot, whose low resistor and capacitor values shrink both the resistor and the Miller capacitor. A 40 um resistor gives 66.2 degrees.

## The gain read 0.4% high at every corner

With every metal3 plate of C1a on the pin side, the gain read 2.4085 to 2.4119. Charge conservation on the islands gave the terms. C2's 54.8 fF metal3 plate sits on island b, which moves by 0.3 dV in the transfer, and raised the gain by 0.27%. The 4 fF of wire and the two switch terminals on c2_a carry island a's 0.7 dV excursion into S in phi3 and raised it by 0.027% a fF. Runs with each load removed at tt confirmed both (2.4039 without C2's plate load, 2.4077 without the c2_a wire). Half of C1a's units now put their metal3 plate on island a, whose 36.6 fF lowers the gain by the same amount, and the gain reads 2.3995 to 2.4003 at the three corners.

## Two Saz gates doubled the charge left on C3

Saz was two gates in parallel, sized for an autozero pole far above the crossover. The injection bench measured 0.41 to 0.79 fC onto a held C3 from the pair. One gate halves that, and the autozero loop keeps 64 to 82 degrees of margin, so Saz is now one gate.

## The OTA's bias line carried the bias generator's noise into the autozero samples

The noise estimate read 478 uVrms at ff_hot. ngspice's per-device summary put the OTA's bias diode and the beta multiplier's pfets on top, mirrored seven times into the output stage above the loop bandwidth. A 500 kohm and 4 pF filter on the OTA's nfet bias gates brought the estimate to 298 uVrms.

## The settling figure could not see a slow tail

The output's movement over the last half clock of phi3 reads a 1 mV tail with a 1 ms time constant as 0.01 mV. The figure now extrapolates three samples a half clock apart as a geometric series. The first version held the ratio at 0.999 and read 2.1 mV at ff_hot, because leakage into the summing node at 70 C ramps the output by about 5 uV each half clock and a ramp never converges. The ratio is now held at 0.98, which sees time constants up to 1.2 ms in full.

## The idle breakdown printed no block names

ngspice does not expand `${block}` in an echo, so the idle bench printed `idle_$block_na` for every block. The figures are now named `idle_na_$block`, where the variable ends the word.

## The switch's gate wire coupled onto its terminal

The first drawn transmission gate ran its ctlb wire 0.7 um from terminal A, which gave 0.18 fF from A to the gate drive and moved the function reading to 99.58 mV at ff_hot. The inverter and the switch columns were swapped, so that the inverter's static sources face the switch and both gate wires run along the outer edge. A to ctlb fell to 0.024 fF.

## Guard rings that shared a side failed DRC

Two device generators whose guard rings overlapped on a shared side gave tap contacts that overlapped across subcells, which Magic's DRC refuses. The rings are now 0.27 um apart, each with its full contacts.

## Magic dropped a device placed on a copy of itself

Magic discards a cell that lands exactly on an identical copy, and a rotated resistor segment generated at the origin landed on the segment placed before it. The OTA script now generates every device well below the layout and then moves it into place.

## The high-po resistors lost their marker layer

The first LVS of the bias saw every segment as res_generic_po, and KLayout's DRC reported rpm.1a on the OTA's segments. A `gds write` that follows a DRC check in the same Magic session leaves the resistor marker (86/20) out. Each layout script writes its GDS once, before its DRC check.

## Guard-ring contacts on adjacent sides clashed at the corner

Asking a generator for contacts on two adjacent ring sides gave mcon spacing, width and metal1 faults at the shared corner. Only the left side, or the left and right sides, get contacts, and the supply rails run along the ring's centre line.

## A spare gate contact was below the metal1 minimum area

The l = 0.15 generator's unused bottom gate contact is smaller than the 0.083 um2 metal1 minimum. The bias script adds metal1 over it.

## The model's testbench never converted

The first model run waited for VALID until its time limit. Its clock rose for the first time 20 us after rst_n was released, so the sequencer's asynchronous-reset registers never saw reset and stayed unknown. The testbench clock now rises at time 0 with rst_n low, as the transistor harness's does.

## The model's pin stepped before the first sample

The model testbench stepped VIN on every falling edge of STIM, and STIM's change from unknown to 0 at reset counted as one, so C1a sampled the post-pulse level and the reading was VREF. The pin now steps only on a STIM falling edge while BUSY is high.

## The model's gain was 0.12% low

With the loads of the capacitor array alone, the model read 2.3974 against the transistors' 2.3998 at tt. The switch terminals and wires that the top level puts on c2_a, the islands and S were missing, and each fF on c2_a raises the gain by 0.027%. The model bench now reads those loads from seccds_core in ip/seccds.spice, with each switch terminal's load from an AC run of one open switch, and the model reads 2.3995.

## The phi3 loop's gain at 1 Hz was 60 dB

The stability bench holds the floating summing node's level through 1 Tohm, which lowers the phi3 loop's gain at 1 Hz, so the model took a loop gain of 998. The model now takes the OTA's gain from the autozero loop, which is at unity feedback, and forms the phi3 loop gain with the feedback factor of its own capacitors.

## The flow's figures were not read

The flow script printed `flow.setup_slack_ns = 2.3861`, and the sign-off found no figure, since a command bench prints names without the bench's prefix. The script now prints `setup_slack_ns`, `hold_slack_ns` and `violations`.

## The settling figure read the ADC switch's kick

In mismatch runs at ss_cold, settle_mv read up to 0.36 mV. Its three samples ended a half clock after VALID fell, so the last movement spanned the ADC switch opening, whose kick and the trapezoidal rule's ringing on VOUT (about 34 uV from one 1 us step to the next) read as a growing tail and were extrapolated 49 times. A finer time step showed the output flat within 0.1 uV for the last 48 us before VALID fell. Samples a half clock apart that end when VALID falls straddle the ADC load's connection at VALID's rise and read up to 2.7 mV. The three samples are now a quarter clock apart in the second half of VALID, and the figure reads 0.015 mV or less at ss_cold over 10 seeds. Gear integration in the conversion decks also removed the ringing but moved the stimulator's 1 mV step by 3%, past the bench's own 2% check, so it was not kept. With the slower OTA that followed, the ringing after the ADC load connects lasts about 25 us at tt and reaches the first sample, so one conversion there reads 0.166 mV while VOUT moves by less than 10 uV over the last 13 us. A damping factor of 0.4 on the trapezoidal rule (xmu) removed that ringing too, but it also moved the stimulator's 1 mV step at ss_cold by 3%, so the figure is left as an upper bound.

## The noise stretch row stays missed

The noise estimate read 292.7 uVrms at ff_hot against the 100 uVrms stretch row. A study of each network's spectrum at ff_hot found the OTA's second stage and zero resistor frozen onto the 0.75 pF of C3's reset, with an equivalent noise bandwidth near 10 MHz, and the input pair's thermal and flicker noise sampled four times before the ADC takes VOUT. Three changes were tried in scratch copies of the schematics:

| Try | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| none | as drawn before | 239.2 | 156.3 | 297.7 |
| 1 | Miller capacitor 3.5 to 7 pF, zero resistor 60 to 30 kohm | 211.1 | 149.5 | 252.5 |
| 2 | try 1 and 4 pF from the OTA output to VSS | 205.4 | 150.9 | 234.8 |
| 3 | try 2, Miller capacitor 10.5 pF with 20 kohm, source degeneration of the bias, tail and sinks, 8 pF bias filter, input pair 4/8, buffer Miller capacitor 2 pF | 156.4 | 121.5 | 176.3 |

Figures are uVrms from schematic runs of the noise bench. No try broke a row. Try 3 doubles the OTA's area and slows the phi3 loop 3.6 times at ss_cold. Try 2 was drawn and reads 203 and 231 uVrms at tt and ff_hot with the extracted OTA. 100 uVrms is out of reach with this architecture within the 25 uA supply row. The capacitors' kT/C alone gives about 85 uVrms at 70 C, which leaves 53 uVrms for every amplifier. The OTA's first stage, sampled four times with output weights of 2.4, 3.6, 1 and 7, contributes about 14 kT/Cc input-referred, so 53 uVrms needs a Miller capacitor of 23 pF or more, and keeping the loop bandwidth with it needs about 40 uA.

## Six sampling gates still lagged the pin by 0.52 us

The impedance mode reads the electrode's resistance low by the sampling path's lag over the blocking capacitor, 0.1% for each 0.18 us at 200 ohm and 0.9 uF. One gate is 212 kohm at 0.9 V at ss_cold, so the track bench (a pin ramp's lag behind C1a and C1b, from the first moment of the transfer function at every pin level) read 2.3 us with the single gates. Six gates on each side of C1 read 0.517 us at a pin of 0.875 V, where both devices of the pin switch are near threshold, and the reference-plate switch, always at 0.9 V, adds 0.23 us at every level. Eight gates on each side read 0.387 us. The added gates are open in idle, where a gate's inverter leaks 6.5 pA, so the disabled current at ff_hot grows from 83 to 127 nA only through the hold pair of C3z, whose control is high in idle and whose inverters then leak through their off pfets, 21 nA each.

## The plate-switch gates lowered the gain by 0.13%

With eight plate-switch gates on each island, the gain at tt read 2.3968. The added gates load both islands by about 12 fF, which lowers the gain by 0.012% a fF on island a and raises it by 0.005% a fF on island b. Turning two more of C1a's units to the pin side takes 9.1 fF of metal3 plate off island a, and the gain reads 2.3987 to 2.3997 at the three corners.

## The pin's step read a plate switch's kick

After the plate switches grew to eight gates, the conv bench's own check failed at 0.4 V and +1 mV, where the pin stepped 1.045 mV. The pin level was read at the instant PHI1A_BOT falls, and the table's 0.5 us points spread the kick of the opening switch over that instant, 52 uV on a 1 mV step. The pin is now read 1 us before each plate switch opens, which gives 0.993 mV.

## The longest window's error grew to 0.47 mV

With eight plate-switch gates on each island, `make long-window` (window of 255 clocks at ff_hot) read 0.47 and 0.38 mV at +-200 mV, where the single gates read 0.10 mV. Both readings moved by the same -0.43 mV, an offset that grows with the window. While STIM is high the isolation switch is open and the pin floats, and in the bench it leaks from 0.90 to 0.80 V over 12 ms. C1a's pin plate follows it through the open S1a gates, island a follows the pin plate through C1a, and the eight open S1ae gates then leak island a's charge towards the OTA's output at the 0.1 V that this leaves across them. The error stays inside the 1 mV error row and the 0.5 mV stretch row at the longest window, and the conv bench's window of 10 clocks reads 0.18 mV or less at every corner, so the design was kept and the datasheet gives the longest window's figure. Holding the pin plate through the window would remove the drift, but it changes the sequence that the review of the first landing fixed.

## A flipped MIM unit landed 1.46 um off its place

The drawing steps' first `place` assumed that a flip keeps the generator's fixed box where it was. Magic flips a cell about its bounding box, and the MIM generator's metal3 plate reaches 1.46 um past the fixed box on the strip's side, so every unit drawn with its strip to the west sat 1.46 um east of its column. `place` now measures the fixed box's margins inside the bounding box before the flip or turn and finds the box again from them. The five drawn blocks gave the same GDS, layer by layer, before and after the change.

## Metal5 over another net's plate raised the gain to 2.431

In the first drawn array every capm plate's net ran on metal5 across the rows, and Magic counts fringe field within about 8 um, so a metal5 line of the other net over a unit added about 4.5 fF between its two plates. The C1 and C2 rows had such lines and C3's row did not, and the model bench read a gain of 2.4309. Every unit now has one line of each of its own nets over it, so every unit carries the same excess.

## Unshielded rows coupled the islands to each other

Without shields between the rows, REF_A coupled 14 fF to PIN_B and about 9 fF each to REF_B and C2_A. The transistors read a gain of 2.440, while the model, whose array takes only each net's load to ground, read 2.408, 3.3 mV apart at VOUT. VSS shields on metal3 and metal4 between the rows took every cross-coupling between different capacitors' nets below 0.8 fF.

## Parallel buses loaded c2_a by 24 fF

Long buses of different nets side by side at the array's edge put 24 fF on c2_a, where each fF raises the gain by 0.027%. The buses were removed.

## C3 read 0.1% below C3z

A unit whose metal4 strip faces a unit of its own capacitor gains about 0.57 fF between its plates, and C3's two units faced C3z's, so C3 read 0.1% low against C3z. VSS walls between the units of the two rows nearest the OTA's edge took the difference out.

## The drawn array lowered G_Z by 0.2%

The drawn array carries 30 fF on ref_b and 74 fF on c2_b, where the estimates were 4 and 55 fF, and 26 fF on c2_a, where the estimate was 4 fF. Fourteen of C1a's units turned to island a bring the charge-balance gain back to 2.3987 to 2.3997, but the impedance mode's islands swing differently, and once the gain is balanced each fF on island b lowers G_Z by about 0.0036%. Over 200 ohm to 5 kohm and the corners, the effective G_Z moved from between 0.3986 and 0.3998 to between 0.3978 and 0.3993, and its mean at each corner to 0.3984 or 0.3985 (zconv bench of the sign-off run), 0.2% below the datasheet's 0.3992. No plate orientation mends both, because turning one C1a unit moves the gain by 0.052% and G_Z by only 0.024%. The datasheet's G_Z is the simulated effective value, so it now reads 0.3985, which centres the extracted spread, and the impedance error fell from 0.41% to 0.23%.

## The buffer's first stage coupled to its cascode bias

In the first buffer layout the tracks of the first stage's output ran beside the nfet cascode bias in two channels, 10.6 fF between them, and the phase margin at ff_hot read 70.8 degrees. The tracks were reordered, and the margin in the buffer's own configuration (signoff/seccds_buf.toml) rose to 71.4 degrees.

## The model bench hung in a folder with capitals

A clean clone under a folder whose name had capitals ran every signoff bench and then stopped in the model bench's whole transistor conversion, with ngspice waiting and using no processor time. ngspice lowercases a .model line, sim_args too, so the sequencer's d_cosim file named a path that did not exist; Icarus printed that it could not open it, and ngspice then waited for a co-simulator with no ports. signoff's own benches reach the file through a link in the run folder, and the model bench wrote the path itself. The model bench now links each d_cosim file into its run folder under a lowercase name (model::link_cosim, with its tests in tests/model_test.tcl).
