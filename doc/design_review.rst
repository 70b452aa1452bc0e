.. ============================================================================
.. design_review.rst : faults found in the plan and what covers them
.. ============================================================================

==============================
bbf design review of the plan
==============================

1. Scope
========

The plan of the channel (blocks, ports, budgets and benches) was read against the
specification and the locked limits before any circuit was drawn, hunting for
cases that would fail at the worst corner with real loads. A second reading of
the plan added four more cases. Each case below was worked through by hand
against the plan's own numbers and the kit's model files. No limit was eased to
close a case. A review of the first landing added the cases L1 to L4, each shown
by a run of the landed channel. The plan of the second release (delay cut,
tuning reach, I/Q match) was read once more in the same way and gave R11 to R14.
The plan of the tuning loop was read four times. R15 to R19 came from its first
form, which tuned a replica OTA. R20 to R23 read that plan against the landed
cells and led to a phase decision on the channel itself, R24 to R27 moved the
decision to magnitude, and R28 to R31 set what the magnitude detector must show.
R15 to R19 were read again against the final plan, and their rows say what still
applies. Reviews of the landed tuning loop added L5 and later cases.

2. Findings
===========

The table lists each failing case, its severity, the fix taken into the plan and
the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop delay in the biquad raises Q (dQ/Q ~ Q w0 St). With mirrors sized for
       offset, St of 5 to 10 ns gives Q of 1.45 to 1.9 in the Q = 1.31 section and
       f-3dB up to 2.4 MHz at the default code.
     - serious
     - St is measured in a block run at typical and C1/C2 are predistorted by it.
       Degenerated mirrors keep gates small and poles high.
     - ``ac`` (row f3db_default) and the project row ``passband_peak`` (at most
       0.5 dB at every corner); block record of St.
   * - R2
     - The offset budget counted 16 mismatched pairs, but the DC path holds 24
       (four in each OTA's X+ plus X- sum, two in each follower). At 0.15 uA a pair
       the 3 sigma limit is used up exactly.
     - serious
     - Budget 0.10 uA sigma a pair, with larger or degenerated DC-path mirrors.
     - ``idle`` (row offset, 40 samples); largest contributors from a DC
       sensitivity run.
   * - R3
     - One shunt-regulated follower cannot hold its input impedance and 45 degrees
       of margin both at the mixer (5 kohm, 5 pF) and inside the biquad (an
       integrator node).
     - serious
     - Regulated common-gate follower. Its F pole is gm_cg/C_F wherever it sits.
     - ``loop`` (row cf_loop_pm, input and inner cases, every corner).
   * - R4
     - The code step from code 0 to 1 was 3.0 to 3.2 % in f-3dB, because the pair is
       in moderate inversion and the Q rise adds to the step.
     - serious
     - N0 = 23 fixed units, default code 12.
     - ``codes`` (row code_step, every corner); block record of the exponent a.
   * - R5
     - The headroom corner is slow at code 31, where the OTA overdrive is 1.44 times
       its typical value and the tail leaves saturation.
     - moderate
     - Tail Vdsat at most 0.2 V and OTA mirrors near 0.3 V at typical.
     - ``trim`` and ``codes`` at slow and cold; block headroom records.
   * - R6
     - A shared 1 kohm VREF carries the 8 MHz input into every OTA (-46 dB alone).
     - moderate
     - Each biquad takes VREF through its own RC low-pass (10 kohm, 10 pF).
     - ``trim`` (row atten_8mhz, every corner).
   * - R7
     - The input follower leaves class A under 8 and 16 MHz blockers and 2x
       overload, and the rectified current shifts the output by about 1.5 uA.
     - moderate
     - Resistive input impedance, follower bias by place (60, 45, 30 uA).
     - Crossing runs ``python3 tools/crossings.py tones overload`` (crossing table,
       output shift below 0.07 uA, recovery in 0.35 us).
   * - R8
     - The input-loss estimate used 10 log instead of 20 log.
     - moderate
     - Input impedance at most 60 ohm at 100 kHz (-0.10 dB).
     - ``trim`` (row gain_passband, -0.033 dB at worst). The input follower now
       reads 67 ohm at 100 kHz at tt, above that aim, since XCCOMP was added for the
       20 pF mixer (the model's block runs, ``doc/model.md``).
   * - R9
     - A lone follower in the loop bench has no DC path at Z, so Z runs to a rail.
     - moderate
     - Z is held at VREF by a 1 H bench inductor; the real cells load F and Z.
     - ``loop`` prints the F and Z operating points.
   * - R10
     - The dynamic range estimate is 57 to 58 dB, short of 60 dB.
     - moderate (stretch row)
     - Halve mirror and source noise (degeneration, overdrive); count the VREF
       filter noise.
     - ``model`` (stretch row dynamic_range: 55.2 to 57.0 dB over the corners,
       printed and listed unmet with its three largest contributors). The VREF
       filters' noise is a contribution of its own in the model.
   * - S1
     - The offset bench blocked the mixer's DC path, so an offset of F against VREF
       never reached the output. A running passive mixer shows its 5 kohm at DC, so
       4 mV on F is 0.8 uA at the output.
     - serious
     - The bench returns the 5 kohm to the bench's VREF node with no DC block. The
       follower's error amplifier is sized for about 1 mV sigma, which enters the
       offset budget.
     - ``idle`` (row offset) through the shared bench fixture.
   * - S2
     - The power-up bench passed a filter that never starts (zero current reads as
       settled) or sits at a wrong state.
     - serious
     - After settling, a 10 uA tone at 100 kHz must pass at unity and the supply
       current must match the operating point.
     - ``powerup`` with the project rows ``powerup_tone`` and ``powerup_supply``.
   * - S3
     - A bench inductor on F forces F to VREF and moves the common-gate bias, so the
       margin is read at the wrong current.
     - moderate
     - No inductor on F; the follower's own loop sets F. Only Z keeps one.
     - ``loop``.
   * - S4
     - The follower's input branch (mirror diode, common-gate device, F) was not in
       the headroom budget and does not fit at 3.0 V and -20 C with an NMOS
       common-gate device.
     - serious
     - The common-gate device is a PMOS with its own well, from F down into a
       low-voltage cascode NMOS mirror, so the stack is Vgs of one NMOS plus the
       PMOS Vds in VDD/2.
     - Block headroom record of the follower (``benches/block/cf_dc.sp``) and the
       headroom crossing (``python3 tools/crossings.py headroom``), which reads the
       follower's smallest margin in the channel at code 31 as 125 mV at slow and
       164 mV at cold against the 100 mV aimed for.
   * - L1
     - The offset row had no margin. 40 samples read 3 sigma of 2.41 uA at tt and
       2.65 uA at fast against 2.5 uA, and the nominal run showed a systematic
       +0.18 to +0.27 uA that the row (3 sigma about the mean) leaves out.
     - serious
     - Larger and wider-degenerated follower and OTA mirrors, the input follower
       at 45 uA, and the follower's Z mirror trimmed against its systematic error.
       The offset breakdown by block and device group is kept as a record.
     - ``idle`` (row offset at tt, project rows offset_corners at slow, fast and
       cold and offset_systematic at every corner); ``tools/offset_breakdown.py``.
   * - L2
     - The transition band fell 3.4, 4.3 and 3.4 dB short of the fourth-order
       prototype at 2, 3 and 4 times f-3dB, also with an ideal source in place of
       the mixer. The capacitors had been set from a complex fit of each section,
       which follows the loop delay's phase, not the magnitude.
     - serious
     - The capacitors are fitted on the magnitude of the whole channel from 0.5 to
       4 times f-3dB (``tools/channel_fit.py``), on the extracted Q = 1.31 section.
     - ``trim`` (project rows response_shape_2x and response_shape_4x, every
       corner).
   * - L3
     - The inner nodes of cf and bota carried no estimated wire load. 25 fF on
       each inner node moved f-3dB by +2.2 %.
     - moderate
     - Estimates by net kind on every inner node. The drawn section runs as its
       extracted layout, and the estimates are compared with its extracted net
       capacitances.
     - Every bench of ``signoff/bbf.toml``.
   * - L4
     - The operating points of ``ac`` and ``idle`` were said to converge only
       through ngspice's transient fallback, which could leave a wrong state.
     - moderate
     - Runs show the operating point found by dynamic gmin stepping at every
       corner. ``.nodeset`` on the integrating nodes did not make plain Newton
       iteration converge, so the power-up bench compares that state with the one
       reached by ramping the supply.
     - ``powerup`` (project rows powerup_state and powerup_supply).
   * - M1
     - The shape rows still miss at slow, fast and cold after the channel fit, and
       the passband droops 0.9 dB at half f-3dB at tt, a figure no row holds.
     - moderate
     - None taken. The model shows that the excess delay of the followers and OTAs,
       which moves with the corner, sets the spread (1.7 and 1.4 dB of the 4x
       figure between tt and slow), and a least-squares search over the capacitors
       still leaves 1.7 dB at tt. Shorter mirrors would cost offset.
     - ``model``, ``tools/model_report.py`` and ``tools/model_shape.py``; the shape
       rows stay open with four records.
   * - R11
     - A passive lead resistor in series with each integrating capacitor cannot
       hold the passband and the transition band together. With the capacitors at
       C1/C2 = Q^2 at tt, Rz*C of 16 ns leaves +0.48 dB at 0.75 times f-3dB and
       +0.7 dB at 4 times, and 20 ns gives +0.13 dB and +6.1 dB, because the lead
       is flat only where w*tau is small and w*tau is 0.92 at 8 MHz.
     - serious
     - The delay is cut where it arises, in the OTA's and the follower's mirrors,
       to at most 5 ns per integrator at tt, and the capacitors are refitted. A
       lead element is left only for what remains.
     - ``trim`` (project rows passband_flat, response_shape_2x and
       response_shape_4x at every corner); ``tools/delays.py`` records each
       integrator's delay at every corner.
   * - R12
     - A passive lead follows the passive corners while the delay follows the
       transistors. At cold, rppd and MIM make Rz*C 1.20 times tt while the delay
       stays at 0.99 times, which over-compensates by 22 % (+3.4 dB at 2 times and
       +9 dB at 4 times f-3dB).
     - serious
     - No passive lead. The mirror leads sit across the degeneration resistors, so
       their zero follows the mirror pole. Cold and both crossed passive cases are
       in the capacitor fit.
     - ``trim`` at cold; ``tools/channel_fit.py`` with the cases cold,
       slow:res=bcs,cap=bcs and fast:res=wcs,cap=wcs; the crossing run of the
       crossed passives with the shape printed.
   * - R13
     - The local loop gain of a lead element grows with the code and the passives
       (0.58 to 0.60 at code 31 against 0.43 at tt), so a lead can peak at high
       frequency at the top code.
     - moderate
     - Each lead is read at code 31 and the channel's response is run to 100 MHz
       at code 31 at every corner.
     - ``codes`` (project row stop_code31 at every corner); ``tools/leads.py``
       at code 31 on the triode lead trial of the shape record's fifth attempt
       (alpha*gm*Rz 0.144 to 0.146 with worst-case passives, schematic). That
       trial was not taken into the cells.
   * - R14
     - The tuning reach was planned with release 1's f-3dB slope over the code,
       which the delay's Q rise inflates. Without it the slope follows the OTA's
       gm exponent of about 0.68, and the unit count of the fixed part must come
       down to near 25 to cover the corner spread.
     - moderate
     - The fixed part of the DAC is set from the slope measured at codes 0 and 31
       on the new channel at every corner.
     - ``codes`` (code_step and the project rows reach_code0 and reach_code31 at
       every corner).
   * - R15
     - The replica comparator saw only the two replica outputs, whose difference is
       positive at every code, so every decision was the same and the loop held
       code 0 or 31.
     - serious
     - The comparator now sees the I channel's sense node against the reference
       high level that its own auto-zero stores, with the reference current at
       K = 37/40 of the test current, so one threshold serves the whole search.
     - ``tune`` (row loop_f3db at every corner); ``logic`` (end codes 0 and 31);
       the detector block deck ``benches/block/tune_sense.sp``.
   * - R16
     - A successive-approximation search truncates, so a threshold on the target
       lands up to a whole code step low.
     - moderate
     - K sits half of the code-0 step above the target (0.925 against 0.9003).
     - ``logic`` (the chosen code is the largest whose reading lies below K, for
       every corner's table); ``doc/readings.md`` gives the f-3dB of that code.
   * - R17
     - A single replica OTA mismatched a channel by 2.1 to 3.5 % at 3 sigma.
     - serious
     - No longer applies, because there is no replica. The loop tunes the I
       channel, and the Q channel takes the same code. Their difference under
       mismatch is that of two channels at one code (row f3db_spread_iq).
     - ``ac`` (project row f3db_spread_iq, 40 samples). The loop's own f-3dB
       under mismatch from the model is not built.
   * - R18
     - The power-up run could finish on an unpowered replica, and each lvl_up
       latch powered up at random with VDD first.
     - serious
     - READY needs VDD's power-on detect and the tuner's IBIAS. lvl_up holds its
       output low without VDDD, and the code mux passes CODE_IN until the first
       DONE.
     - Block decks ``lvl_up.sp``, ``tune_por.sp`` and ``tune_hold.sp`` (both
       supplies from zero); ``tune`` (row loop_startup).
   * - R19
     - Power-down and the new loops had no wiring or rows.
     - moderate
     - EN switches the injection, the two local VREF followers (VL and the dump
       node VD) and the comparator; 13 lvl_up and 2 lvl_down carry every line; the
       followers have their own stability row.
     - ``tune_loop`` (row loop_vref_pm at every corner, both followers on the I
       channel in five states of a run); the tuner's supply current after DONE in
       ``tune``.
   * - R20
     - A replica's gm/C moves against the channel's f-3dB by -3.9 to +5.5 % over
       the corners and crossings, which uses up the 8 % row at ss MOS with
       best-case passives.
     - serious
     - The loop tunes the I channel itself at 2 MHz.
     - ``tune`` (row loop_f3db at every corner); ``doc/readings.md`` at the
       crossed passives. The loop itself was not run at the crossings.
   * - R21
     - A replica at four times the area is not the channel's OTA.
     - serious
     - No longer applies, because there is no replica.
     - None needed.
   * - R22
     - READY did not look at the bias, so a run on an unbiased channel or without
       IBIAS handed an end code to both channels.
     - serious
     - READY needs VDD's power-on detect and a sensed IBIAS mirror current. The
       settling after EN is a counted wait inside the logic.
     - ``tune_por.sp`` (READY with IBIAS absent); ``logic`` (counted settling);
       the whole-loop case bias_absent of ``make tune-cases``.
   * - R23
     - The tuned code was held only on VDDD, and trial codes reached the channels
       unannounced.
     - serious
     - Result register, TUNED and the code mux sit on VDD, cleared only by VDD's
       power-on detect. BUSY marks a run.
     - ``tune_hold.sp`` (load, clear, mux); ``tune_sar_cosim.sp`` (outputs with
       VDDD removed); the whole-loop case vddd_off of ``make tune-cases``.
   * - R24
     - The -180 degree point lies 6 to 8.5 % below f-3dB, because the forward
       delay of four integrators adds 13 to 19 degrees at 2 MHz.
     - serious
     - The loop decides on magnitude against a reference step of the same test
       current.
     - ``tune`` (row loop_f3db at every corner).
   * - R25
     - The sense path's lag was not budgeted, and TP's two edges used opposite
       transitions of a level shifter.
     - serious
     - The magnitude decision makes the lag second order. The injection's sources
       are steered, so both edges see sources that are already on. The unused
       source goes to a dump node VD held by a follower of its own, because on the
       sensed VL its step set the detector at slow (bbf design failures, note
       42).
     - ``tune`` (row loop_f3db at slow); ``tune_inj.sp`` (both edges);
       ``tune_loop`` (both followers); ``doc/readings.md`` (the sense capacitance
       in the reading).
   * - R26
     - READY and EN depended on each other, so either no run started or the loop
       reran after every DONE.
     - serious
     - READY holds only VDD's power-on detect and IBIAS. A falling READY restarts
       a run only while BUSY.
     - ``logic`` (READY falling while BUSY, READY falling while idle); ``tune``
       (row loop_startup).
   * - R27
     - lvl_down had no defined output without VDD, so an absent VDD read as ready.
     - moderate
     - A pull-down on the lvl_down input and an even number of inversions.
     - ``lvl_down.sp`` (VDD absent). The whole-loop case vdd_late of ``make
       tune-cases`` at slow (one run, DONE 41.95 us after VDD's ramp, code 26).
   * - R28
     - A fixed sample phase does not rise with the code. At fast the loop ended on
       code 31.
     - serious
     - The detector is phase-free. The comparator trips whenever the sense node
       rises above the reference high level, and a latch keeps it, so it reads the
       peak whatever its phase.
     - ``codes`` (project row loop_reading_rise at every corner); ``logic``
       (tables from the channel's complex response); ``doc/readings.md``.
   * - R29
     - A sample at a fixed phase read 7 to 13 % below the peak, and K ignored it.
     - serious
     - With a phase-free detector the reading is the peak itself, and K needs no
       correction for a sampler's gain.
     - ``tune`` (row loop_f3db and the project row on its 4 % aim);
       ``doc/readings.md``.
   * - R30
     - The held code leaves the row as temperature changes, about -0.13 % of
       f-3dB per degree at a fixed IBIAS.
     - serious
     - The receiver runs TUNE again whenever the die temperature has moved by
       more than 20 C since the last run. The datasheet gives the drift and the
       rule.
     - ``tune`` at slow and cold prints the drift per degree (project row).
   * - R31
     - The reference step settled only near 2 MHz, up to 0.9 % of f-3dB off at
       code 0.
     - moderate
     - The reference is taken at code 31 in the last CLKREF cycle of the high half
       period, where the auto-zero opens.
     - ``logic`` (the auto-zero's opening cycle); the reference's settling in
       ``tune_sense.sp``.
   * - L5
     - With AZ open the comparator's decision stage loaded VL with a negative
       conductance through NG, and the VL follower kept 14.6 deg at cold.
     - serious
     - The decision stage has a bias line of its own.
     - ``tune_loop`` (five states of a run).
   * - L6
     - The documents returned the mixer and the load to VREF, which fails two
       rows, and gave the 20 pF follower margin from an open outer loop.
     - moderate
     - Datasheet and README corrected.
     - An ``ac`` run with both returns on VREF.
