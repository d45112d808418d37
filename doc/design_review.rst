Design review
=============

The plan was reviewed before design work started, by reviewers who had only the
requirements and the plan, and again from a second reading of both. Later reviews read
each landing and the impedance mode's plan. Each finding below is a failing case with
its calculation or its run. The table gives the fix and the run that covers it, with
the state of that run in the signoff run named in the README.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pre-pulse level reached C3 through about 9 fF on C2's plate, near 4 mV of
       input-referred error at 0.4 V and 1 mV.
     - blocks error and gain
     - The pin drives A and B in the transfer and the reference plates join C2, so the
       islands stay within dV of VREF. C2's metal3 plate sits on B'.
     - conv bench, the 1 mV cases at 0.4 and 1.4 V, with the metal3 plate loads in the
       capacitor schematic
   * - R2
     - Bottom-plate sampling protected the pin-side plates, so the pin switches
       injected level-dependent charge, 0.4 to 0.8 mV.
     - blocks error at 200 mV
     - S1ae and S1be close off the reference plates at fixed levels while the pin side
       is still driven.
     - conv bench, the 200 mV cases at 0.4 and 1.4 V
   * - R3
     - Saz sized by the Ron C rule put a pole near 51 kHz inside the autozero loop,
       under 30 degrees of margin.
     - blocks the autozero margin
     - S1ae connects plate a to the OTA output, and Saz is sized from the loop.
     - stab bench, pm_az_deg at every corner
   * - R4
     - A -200 mV step on 1.1 uF through 5 kohm needs 10.5 V, beyond a 7 V rail, and the
       bench would have converted another step without notice.
     - blocks the conv cases
     - The stimulator runs on 12 V rails, the phase of the step's sign carries the
       extra charge, and a run fails when the pin step misses by more than 2% or the
       stimulator comes within 0.5 V of its rail.
     - conv and func benches, their own stimulus check (benches/measure.tcl)
   * - R5
     - Races at phase and mode changes: S1a opened with STIM, S3 opened with S3r,
       the OTA drifted open-loop in a full-clock gap, and an early trig met an unsettled
       bias.
     - blocks error
     - Controls change on both clock edges with half-clock gaps, a gap precedes STIM,
       a hold step follows amplify, and trig needs en high for 4 clocks.
     - the sequencer's own testbench, and the conv bench through d_cosim
   * - R6
     - Two series switches at T/16 each left 0.45 mV of a 1.34 V level change on C1b
       at ss_cold.
     - blocks error after a level change
     - Sampling steps of 3 clocks with the reference switch closed for 2, and Ron C
       along each charging path under T/16.
     - conv bench, ordered so that the level changes between conversions
   * - R7
     - Mismatch budgeted at 1 sigma, which ten seeds pass only by luck.
     - blocks error
     - Random terms at 2.6 sigma and a 0.375 pF unit.
     - the error row's 10 seeds at every corner
   * - R8
     - The noise frozen on C2 when the transfer ends was missing from the estimate.
     - misses the noise stretch row
     - The 0.375 pF unit and an estimate that includes it.
     - noise bench, which weights the transfer network by (C1 + 2 C2)/C1
   * - R9
     - gmin of 1e-12 S across every junction drains the floating plates, 0.35 mV over
       a normal window and 6.5 mV at the longest.
     - blocks error
     - The islands sit near VREF, every whole-circuit run sets gmin to 1e-15, and the
       window has an upper limit from the 70 C leakage.
     - gmin in the sign-off configuration, and the longest-window record
       (``make long-window``)
   * - R10
     - The drawn blocks need limits of kind analog, which the locked file of kind models
       cannot give.
     - blocks the layout checks
     - Limits of kind analog for the OTA, the bias and the switch are locked before
       layout.
     - the lock check of signoff/seccds_ota.toml, seccds_bias.toml and seccds_tg.toml
   * - R11
     - Unequal switches on the two islands, 2.7 fF apart, 0.35 mV.
     - degrades error
     - With R1 an island difference changes only the gain, and the island switches are
       identical pairs.
     - gain row at every corner

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - en falling in the stimulation window either closes the isolation switch on a
       5 V pin or cuts the pulse short, leaving 100 nC unbalanced.
     - harms the user's electrode
     - STIM holds to the end of the window after en falls, then the sequencer idles,
       and no trig is taken before that.
     - the sequencer's own testbench, en falling in every step
   * - S2
     - Saz at ss_cold has both devices near or below threshold at 0.9 V, and a switch
       wide enough for the autozero pole holds tens of fC at ff_hot against a 0.2 fC
       budget.
     - blocks the autozero margin or error at the extreme corners
     - Saz is one gate. The autozero loop keeps 64 degrees or more at every corner
       with it, and the charge it leaves on C3, opening with S3r as placed, is 0.021
       to 0.055 fC.
     - stab bench (pm_az_deg) and inject bench at every corner
   * - S3
     - trig was neither a pulse nor a level, so a 1 us pulse could be missed and a held
       trig could start a second stimulation.
     - blocks function
     - Each rising edge starts one conversion. The edge is captured asynchronously,
       synchronised with two flip-flops, and discarded while busy or not ready.
     - the sequencer's own testbench, a 1 us trig and a held trig

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The error grew with dV as 0.0043 dV at every corner (1.09 mV at -200 mV at
       ff_hot), a gain of 2.4085 to 2.4119. C2's metal3 plate on island b raised the
       gain by 0.27%, and the loads on c2_a, which carry island a's excursion into S,
       by 0.027% a fF.
     - blocks error
     - Six of C1a's units turn their metal3 plate to island a, whose 27.4 fF and the
       island's nine switch gates lower the gain by the amount that C2's plate, island
       b's nine gates and c2_a's loads raise it. Both sides are metal3 plates of the
       same units, so they track over the capacitor corners.
     - gain and error rows at every corner, 10 seeds, with the drawn OTA, bias and
       switches (gain 2.3987 to 2.3997 without mismatch)
   * - V2
     - A constant error near -0.085 mV, with Saz's injection open.
     - degrades error
     - The inject bench measures each switch. Two Saz gates left 0.41 to 0.79 fC on a
       held C3, so Saz is one gate. Opening with S3r as placed, it leaves 0.011 to
       0.030 mV input-referred, and the ADC's own switch 0.028 to 0.056 mV.
     - inject bench at every corner, error rows
   * - V3
     - The noise estimate read five times the kT/C figure.
     - misses the noise stretch row
     - The noise bench prints each network's largest devices. The OTA's bias diode
       and the bias generator's pfets led, so the OTA's nfet bias gates are filtered
       by 500 kohm and 4 pF. Then the OTA's second stage and zero resistor, frozen onto
       C3 over about 10 MHz, and its input pair, sampled four times, led. The Miller
       capacitor is now 7 pF with 30 kohm and 4 pF band-limits the OTA's output, which
       brings the estimate to 231 uVrms at ff_hot. Three recorded tries and
       the derivation in doc/failures.md show 100 uVrms out of reach within 25 uA, so
       the stretch row stays missed.
     - noise bench at every corner (stretch row)
   * - V4
     - The settling figure read a 1 mV, 1 ms tail as 0.01 mV.
     - weakens settling
     - The figure extrapolates three samples a quarter clock apart in the second half
       of VALID as a geometric series, and sees time constants up to 0.6 ms in full.
       The samples end when the ADC takes VOUT, so neither the ADC load's connection
       nor its switch's kick lies between them.
     - settling row, tests/measure_test.tcl with known exponentials
   * - V5
     - benches/stab.sp carried its own copy of the switch network.
     - drift
     - ip/seccds.spice holds seccds_core with the loop nodes on ports, which seccds
       wraps, and the stability bench instantiates it.
     - the three phase-margin rows
   * - V6
     - Run output under build/ was tracked.
     - hygiene
     - Removed, and build/ is ignored.
     - .gitignore
   * - V7
     - The buffer overshot on a rising 0.5 V step, and the OTA had 78 dB at ss_cold
       with its output at 1.38 V.
     - degrades settling and gain
     - No change. The conv bench's +-200 mV cases put the output at 0.42 and 1.38 V.
       In the sign-off run they read 0.066 to 0.151 mV of error at ss_cold and 0.054
       to 0.180 mV at ff_hot, each settled within 0.070 mV, against 1.0 and 0.5 mV.
     - conv bench, its +-200 mV cases at ss_cold and ff_hot
   * - V8
     - The disabled current was not accounted for.
     - datasheet
     - seccds_core puts each block's supply on a port, and the idle bench measures
       each. At ff_hot the 45 switches draw 124.9 of the 127.3 nA, almost all of it in
       the six inverters whose control is high in idle (Saz, S3r, Sc2a, Sc2b and C3z's
       hold pair), about 21 nA each through the off pfet, and the bias, OTA and buffer
       0.06, 2.4 and 0.04 nA.
     - idle bench (idle_na_bias, idle_na_ota, idle_na_buf, idle_na_switch)


Findings of the review of the impedance mode
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A shift of both samples in time reads R low by t/C. The single switches lagged
       a pin ramp by about 2.3 us at ss_cold, 1.3% low at 200 ohm and 0.9 uF.
     - blocks the 1% target
     - S1a, S1b, S1ae and S1be are eight gates each, which lag the pin by 0.387 us
       at most at ss_cold, 0.028 us at tt and 0.008 us at ff_hot. The bench
       stimulator reverses 25 ns after PHASE, and the bench fails a probe whose
       reversal is more than 0.2 us away.
     - track bench (sampling_time_constant row, every pin level from 0.2 to 1.6 V),
       and the zconv bench's 200 ohm, 0.9 uF probes at ss_cold (impedance row)
   * - Z2
     - With the isolation switch closed, a risen impedance or an open lead drove the
       pin to the stimulator's 12 V rail.
     - blocks safety
     - In the impedance mode the bench stimulator's compliance is the monitor's own
       supply, and its output stage holds the pin at a rail. The datasheet asks you to
       start every probe at the smallest current.
     - zconv bench, the 10 Mohm open lead (impedance_open) and the +10 mV conversion
       after it (impedance_open_after)
   * - Z3
     - The first current rule left out the pre-pulse level, so 3 mA at 200 ohm and
       100 uA from 1.4 V at 5 kohm took the pin beyond 0.2 to 1.6 V.
     - blocks the target as first written
     - The largest current is the lesser of (V0 - 0.2)/(R + T/C) and (1.6 - V0)/R
       with C at 0.9 uF, and the datasheet tabulates it.
     - zconv bench, which refuses a case list that breaks the rule, and
       tests/impedance_test.tcl
   * - Z4
     - The island plate balance was set for the charge-balance excursions, so G_Z
       reads low by an amount that depends on R.
     - degrades the 1% target
     - The datasheet's one G_Z is the simulated effective value, which centres the
       spread below the capacitor ratio's 0.4 over 200 ohm to 5 kohm and the three
       corners. With the drawn array it is 0.3985, and the spread is 0.19 to 0.56%.
     - zconv bench at 200 ohm, 1 kohm and 5 kohm at every corner (impedance row)
   * - Z5
     - At dV = 0.1 V the known terms exceed 1%.
     - blocks the target as first written
     - Probes of dV = 0.4 V or more. A 1% mismatch between the phase currents, split
       about the programmed current, moves the reading by 0.28% at 200 ohm and 0.9 uF.
     - zconv bench, its mismatched probe at every corner (impedance row)

Findings of the review of the third landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - ``make conversion`` failed on a fresh clone, because it did not draw the blocks
       that it simulates from their layout.
     - blocks a new user
     - The target depends on the layout, and the README says where the run lands.
     - ``make conversion`` on a fresh clone
   * - W2
     - en falling while VALID was high cut the reading, and VALID could fall on a
       powered-down output.
     - blocks the chip's reading
     - Once PHI2 rises, the conversion runs to its end whatever en does, and the
       sequencer's ip_en keeps the blocks powered until BUSY falls.
     - the sequencer's own testbench, en falling at every half clock of both modes,
       readings after en fell checked against the model
   * - W3
     - model_agreement read "not measured" at tt alone, 0.056 mV against 2 mV.
     - fragile row
     - The model bench lists diff_mv in as_printed.
     - model_agreement row at each corner
   * - W4
     - No planted circuit fault moved a figure of the model.
     - misses the specification's fault rule
     - The model_gain row holds the model's own gain to the gain row's limits, and
       fault_capacitor_ratio has a second entry on it (1.5999 at tt with the fault).
     - model_gain row, fault_capacitor_ratio_model
   * - W5
     - en reached the output registers unsynchronised, and STIM could rise after en
       fell.
     - integration hazard
     - Two flops on en, and the synchronised en is checked on the edge where STIM
       would rise.
     - the sequencer's own testbench, and the flow's timing of the routed netlist
   * - W6
     - The flow's setup figure was the reset recovery bound, labelled as the typical
       corner.
     - misleading figure
     - The flow prints the clock group's setup and hold slack, recovery and removal,
       and each max_delay bound, each under its corner's name. setup_slack_ns and
       hold_slack_ns stay the worst of them.
     - flow bench, tests/flow_test.tcl
   * - W7
     - C1's plates float from power-up, and the first closing of S1a was seen to pull
       the pin from 0.9 to 0.28 V through 5 kohm.
     - degrades the first reading
     - The datasheet states the first conversion's behaviour. After 20 ms of idle
       from power-up, the first closing moved the pin by 6.0 to 8.7 mV through 5
       kohm and the first reading was within 0.09 mV. The 0.62 V pull of the
       finding did not appear in these runs.
     - ``make first-conversion`` (doc/records/first_conversion.md)
   * - W8
     - The built gate is 212 kohm at 0.9 V at ss_cold, where its comment said far
       below the rule.
     - thin margin, blocks Z1
     - The sampling positions are eight gates each, and the gate's comment gives the
       figure.
     - track bench (sampling_time_constant row)
   * - W9
     - Settling samples on clock edges, a datasheet that called the whole circuit
       extracted, stale figures here, two planted faults named where there were four,
       a default PDK_ROOT, and a test that passed unconditionally. In layout, the
       bias block is 69% empty, the switch cell's body rings have no contacts, the
       bias 1:8 array has no dummies, and Magic counts the metal4 over each MIM.
     - smaller findings
     - The settling samples lie a quarter of a half clock off every edge. The
       datasheet labelled the whole-circuit figures partly extracted while the
       array and the buffer were schematics, and labels them extracted now that
       every analog block is drawn. The figures here
       are refreshed, the README names every planted fault, the Makefile and the
       layout picture script stop when PDK_ROOT is unset, and the test has a
       condition. In layout, the bias resistor is folded into fifteen segments
       beside the 1:8 array (8,401 to 3,899 um2), the array has a ring of tied-off
       dummy units, the switch's body rings are contacted to VSS and VDD, and the
       OTA's filter and band-limiting capacitors are stacked beside the Miller
       capacitor (17,379 to 14,078 um2). The OTA's filter resistor keeps its five
       100 um segments side by side, since a fold into shorter segments made the
       block taller. The metal4 excess is the same on every unit of the drawn array, whose
       island balance is derived from its extraction.
     - tests/measure_test.tcl, the settling row, this table, and the seccds_bias,
       seccds_tg and seccds_caps configurations (DRC, LVS and their rows on the
       extracted blocks)

Findings of the review of the datasheet
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Five statements held only under the benches' conditions: buffer load, open-lead
       pin, impedance accuracy, long-window error and control-pin supply.
     - misleading datasheet
     - Each states its condition, or where it fails.
     - none, a change to the documents
