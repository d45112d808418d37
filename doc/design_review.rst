Design review
=============

The plan was reviewed before design work started, by reviewers who had only the
requirements and the plan, and again from a second reading of both. Each finding below
is a failing case that was shown by hand calculation. The table gives the fix and the
run that covers it, with the state of that run in the signoff run named in the README.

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
       with it, and the charge it leaves on C3, opening with S3r as placed, is 0.013
       to 0.045 fC.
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
     - Half of C1a's units turn their metal3 plate to island a, whose 36.6 fF lowers
       the gain by the amount that C2's plate and c2_a's loads raise it. Both sides are
       metal3 plates of the same units, so they track over the capacitor corners.
     - gain and error rows at every corner, 10 seeds, with the drawn OTA, bias and
       switches (gain 2.3988 to 2.3998)
   * - V2
     - A constant error near -0.085 mV, with Saz's injection open.
     - degrades error
     - The inject bench measures each switch. Two Saz gates left 0.41 to 0.79 fC on a
       held C3, so Saz is one gate. Opening with S3r as placed, it leaves 0.007 to
       0.025 mV input-referred, and the ADC's own switch 0.022 to 0.046 mV.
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
       In the sign-off run they read 0.074 to 0.142 mV of error at ss_cold and 0.080
       to 0.254 mV at ff_hot, each settled within 0.037 mV, against 1.0 and 0.5 mV.
     - conv bench, its +-200 mV cases at ss_cold and ff_hot
   * - V8
     - The disabled current was not accounted for.
     - datasheet
     - seccds_core puts each block's supply on a port, and the idle bench measures
       each. At ff_hot the 16 switches draw 83.1 of the 83.3 nA, about 5.2 nA a gate,
       and the bias, OTA and buffer 0.06, 0.02 and 0.04 nA.
     - idle bench (idle_na_bias, idle_na_ota, idle_na_buf, idle_na_switch)

