==============================================================================
zanli-polyphase design review record
==============================================================================

1. Findings on the architecture
------------------------------------------------------------------------------

The architecture was reviewed before design by reading and hand calculation.
Each finding below gives the failing case, its severity, the fix taken into the
architecture, the run or test that covers it, and its result so far. Results
name the run that made them; "open" means the covering run has not yet passed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Result so far
   * - O1
     - Branch 0 predicted before its taps had settled; closing it at c3 left a 6e-3 tap error (17.8 MHz image near -53 dBc).
     - blocking
     - Dumps in c1, c3, c5 of the next period, every branch closes at the end of c5, branch 2 in two banks.
     - sfdr bench at tt; timing diagram doc/timing.png
     - Schedule built into zp_clkgen and zp_acc and drawn in doc/timing.png; sfdr figures in section 1 of the README.
   * - B1
     - Summer opamp at 0.55 mA could not settle t1 (5.3 pF per side) to 1e-4.
     - blocking
     - Summer 2.0 mA, first delay block 1.0 mA, plus the O1 schedule.
     - sfdr bench at every corner; tap error printed by the sfdr bench
     - Summer 2.0 mA (zp_ota k = 16), first delay block 1.0 mA; t1 still moves 2.9e-3 in the last 4 ns of phi2 with the real tap load (delay_line.sp, tt); open (S2).
   * - O2
     - The DAC step raced the end of phi2, so 20% of x[n+1] leaked into the sample at ss_cold.
     - serious
     - dac_clk rises at the start of c1.
     - passband_gain at ss_cold
     - dac_clk rises at the start of c1 (zp_clkgen, clock.sp); passband_gain in section 1 of the README.
   * - O3
     - Reconnecting an empty branch to t1 8 ns before branch 0 sampled kicked t1 by 28%.
     - serious
     - O1 schedule: every connection has 16 ns or more before its branch closes.
     - sfdr bench
     - Branch 0 connects at c3 and branch 1 at c4; sfdr figures in section 1 of the README.
   * - O4
     - A fixed 0.65 V Vicm cut the opamp output window at ff_hot.
     - serious
     - Vicm from a replica of the input device and tail.
     - sfdr bench at ff_hot; output window printed by the stability bench
     - Replica Vicm in zp_bias; A0 over +/- 0.2 V at ff_hot is 30.4 dB (ota_ac.sp); open (F3).
   * - L1
     - A supply ramp with pd low could lock the Johnson divider in its two-state loop and raise valid early.
     - serious
     - Self-correcting divider; zp_clkgen and zp_seq held in reset until bias_ok.
     - startup bench; tests/test_clkgen_states.py starts the divider from each of its eight states
     - Self-correcting counter in the new zp_clkgen; tests/test_clkgen_states.py passes from all eight states; zp_clkgen held in reset until bias_ok.
   * - L2
     - Booster devices saw 1.92 to 2.05 V at 1.32 V supply.
     - serious
     - Cascoded pull-downs, boosted level near VDD + Vicm and at most VDD + 0.5 V, lines low until bias_ok.
     - stress_v and stress_margin_v printed by the sfdr and wakeup benches; row boost_stress
     - Superseded by F4 and V1: the kit's 1.6 V safe operating area is the rule; lines peak at 1.60 to 1.69 V; open.
   * - L3
     - In the evaluate state the opamp inputs and CMFB node see only capacitors, so .ac ran at a railed bias point.
     - serious
     - Bench-only DC paths open at loop frequencies; the bench fails when the .op output common mode is over 20 mV from Vocm.
     - stability bench
     - The hand-written bench converges at every corner with split-CMFB opamp copies and bench-only servos; the 20 mV check holds (F11).
   * - B2
     - Accumulator opamp at 1.3 mA missed 7 ns at ss_cold (array of 175 units, beta about 0.33).
     - serious
     - 1.8 mA and the array restated.
     - acc_settling, 40 mismatch samples at ss_cold
     - zp_ota_acc at 2.5 mA, C_e 24 units: settle_ns 6.59 to 7.06 ns over 40 samples at ss_cold; open (F6, S8).
   * - B3
     - CI was estimated at twice its 30-minute target.
     - serious
     - Short offset fixtures, shorter wakeup bench, faults on short benches, minutes = 60 on sfdr, one sfdr run timed first.
     - CI log, time per bench
     - CI prints the time of each stage; see the README for the times of the second cut; open (F1, S5).
   * - L4
     - A fixed count released dl_rst before the bias had settled.
     - minor
     - dl_rst follows bias_ok; valid 24 periods later.
     - wakeup bench; sequencer bench (zp_seq not built yet)
     - dl_rst is released by the bench 1.5 us after pd falls until zp_seq exists (V3); zp_seq not built.
   * - B4
     - Summer P-CDS residual at its 1e-3 budget with A0 = 40 dB at ff_hot.
     - minor
     - Summer opamp A0 of 46 dB or more.
     - stability bench prints each opamp's A0
     - zp_ota A0 41.0 dB at tt (ota_ac.sp), 40 to 42 dB in every loop of the stability bench; 46 dB not met; open.
   * - O5, B5
     - Capacitor and current totals were understated.
     - minor
     - Budgets restated (about 7.6 mA, about 460 units per side).
     - idd_running; unit count printed by model/coeffs.py
     - 644 units per side (model/coeffs.py, V4); idd_running in section 1 of the README.

2. Cases from the second review
------------------------------------------------------------------------------

A second reading of the plan raised three cases. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Case
     - Severity
     - Disposition
     - Covering run or test
   * - R1
     - The post filter sees the uncorrected predict slots, so offset and gain error read only at the dump instant are hidden.
     - serious
     - Held. kc connects the accumulator to the pins only in the correct slots, so the pins hold the last corrected value through each predict slot; the SFDR and gain analysis also reads the slot mean of the whole pin waveform and takes the worse record (measure/record.py, tests/test_record.py).
     - tests/test_record.py (a predict-slot error shows in the slot-mean record); the sfdr run is open.
   * - R2
     - With Vicm at 0.60 V (ss, -20 C) and a 1.32 V supply, a boosted line at VDD + Vicm puts 1.52 V across a switch.
     - serious
     - Held. The boosters now take vboost from zp_vboost, not vicm, and the project rows soa_reports (every corner) and soa_reports_high_supply (ss, -20 C, 1.32 V) count the kit model's SOA reports over power-down, wake-up and running.
     - wakeup bench, soa_reports and switch_stress_v; open (lines peak at 1.687 V at ss, -20 C, 1.32 V in clock.sp).
   * - R3
     - Phase margin checked only in the heavily loaded phase; the summer and delay opamps run with a much lighter load in phi1.
     - serious
     - Held. The stability bench runs every summer, delay and accumulator loop in its predict and correct states with that state's own load, and each row takes the least margin.
     - stability bench; the least margins come from the predict states (delay block 58.6 to 60.9 deg against 97 to 104 deg in correct), which confirms the case; every differential row is met.

3. Findings on the first cut
------------------------------------------------------------------------------

The first transistor-level cut was read against the plan, and short runs at
the named corners checked each case. The table gives each finding with the
repair taken into the second cut and its covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Result so far
   * - F1
     - The whole macro cost about 106 s of CPU per input period (about 1,700 time points), so the 5.45 us SFDR run needed about 3.2 h a corner.
     - blocking
     - Lines change at three shared instants, boosters timed by two shared signals, at most about 450 clock-system transistors, reltol chosen by measurement.
     - cpu_s_per_period printed by the sfdr and wakeup benches; CI time per bench
     - Lines change at three shared instants, but the clock system alone costs 17 s of CPU a period (clock.sp) and the whole core about 33 s at tt (1,457 s for the first 2.2 us of the sfdr run, 44 periods) and 35.6 s in the tt wakeup run; the RC-timed instants also stop the long runs with "timestep too small" (sfdr at 2.195 us at tt). Not met; open (S5, S9).
   * - F2
     - P-CDS was first order in 1/A: the main capacitor met the uncleared opamp input in predict, about 4e-3 error at the tone.
     - blocking
     - Predict capacitor of half the main one; opamp inputs and predict capacitor cleared while idle.
     - benches/blocks/delay_line.sp (complex error at the tone, steady and alternating input)
     - Predict copies and the p1a predict bus built in zp_sumdelay and zp_adb. Complex error at the tone at tt with half-size copies: summer 5.7e-3, t2 1.3e-3, t3 7.4e-4, t4 8.4e-4 (delay_line.sp); equal copies roughly halve the stage errors. Not met (3e-4 at tt); open.
   * - F3
     - vicm came out at 0.82 V, so the cascode was in triode at ff_hot and A0 over the swing fell to 21 dB.
     - blocking
     - Input pair lengthened, replica vicm within 50 mV of 0.60 V (ss_cold) and 0.45 V (ff_hot); A0 of 40 dB at tt and 35 dB at every corner over +/- 0.2 V.
     - benches/blocks/ota_ac.sp; the stability bench prints vicm, A0 and the output window
     - vicm 0.617 V (tt), 0.640 V (ss_cold, met), 0.599 V (ff_hot, 0.45 V aim missed); A0 over +/- 0.2 V 39.8, 41.0 and 30.4 dB (ota_ac.sp): 40 dB at tt missed by 0.2 dB and 35 dB at ff_hot missed; open.
   * - F4
     - The boosters fed from vicm and overstressed: lines of 1.75 to 2.14 V, 1.71 V on the CMFB switches, a forward-biased pass-device junction.
     - blocking
     - Buffered vboost (zp_vboost) feeding only the boosters, lines regulated within the kit's 1.6 V limit, CMFB switches near a rail unboosted, pass-device bulk on its source.
     - soa_reports and soa_reports_high_supply (wakeup bench, SWSOA = 1, live probe); clock bench
     - zp_vboost feeds only the boosters, pass-device bulk on its source, CMFB tail-side switches unboosted. Lines still peak at 1.60 to 1.69 V (clock.sp) and PSP reports SOA excesses, some from rejected Newton iterates; soa_reports rows pending; open.
   * - F5
     - The accumulator's branch reset had tau of 5.5 ns at ss_cold, leaving 0.4 to 5.3% per branch.
     - serious
     - Reset tau of 1.6 ns or less at ss_cold.
     - settle bench prints each branch's reset residual
     - Reset residual 5.3e-5 % or less of the step on every branch (settle, ss_cold); met.
   * - F6
     - The accumulator's correct slot settled with tau of 2.0 ns at ss_cold.
     - serious
     - Shorter load device, C_e of 12 units, more gm; correct-slot tau of 1.0 ns or less.
     - acc_settling, 40 samples at ss_cold
     - Correct-slot tau 1.23 ns and settle_ns 6.59 to 7.06 ns over the 40 samples at ss_cold with C_e of 24 units (CI settle run); acc_settling not met, and the line sources of the bench are optimistic (S8); open.
   * - F7
     - The output common mode moved 48 mV between predict and correct.
     - serious
     - Output common mode within 5 mV across the two slots.
     - benches/blocks/delay_line.sp prints the common mode in each slot
     - 1.2 to 4.5 mV between slots on t1 to t4 at the three corners (delay_line.sp); met.
   * - F8
     - bias_ok was a fixed 0.55 us timer while the lines settled in 4 to 5 us, and vocm moved from 0.546 to 0.683 V.
     - serious
     - Every line within 0.5% by 1 us at ss_cold, bias_ok after that with margin, vocm within 20 mV of 0.60 V.
     - benches/blocks/bias_tran.sp; wakeup bench; crossing runs
     - Every line within 0.5% by 0.85 us and bias_ok at 1.33 us at ss_cold, 0.96 us at tt, 0.71 us at ff_hot (bias_tran.sp); vocm within 20 mV at tt only (0.636 to 0.669 V at ss, 0.542 to 0.560 V at ff); open for vocm.
   * - F9
     - The dl_rst switches had 0.25 V of gate drive at ss_cold, because the rst booster could not charge in power-down.
     - serious
     - Reset switches as CMOS pairs on rst and rst_b, full drive from power-down.
     - wakeup bench
     - dl_rst switches are NMOS/PMOS pairs on rst and rst_b, which zp_clkgen buffers from dl_rst also while pd is high; the wakeup run covers it.
   * - F10
     - The measurement tests missed a swapped edge and a wrong order.
     - serious
     - Tests for each case: worst-of-two record, read instant, gain from the point record, bin 71, least margin in both orders, line gap and advance on a known waveform.
     - tests/test_record.py, tests/test_measure.py
     - Each of the four record mutations and a swapped least-margin order fails a test; the line gap, advance, SOA count and rusage readers have known-answer tests (tests/test_measure.py and tests/test_record.py, 46 cases).
   * - F11
     - The stability bench never converged, on a bench-only inductor and node, while the pending list blamed the bias.
     - serious
     - A hand-written stability deck with Tian's two injections at each opamp output and bench-only DC paths that are open at loop frequencies.
     - stability bench at every corner
     - Operating point converges at tt, ss_cold and ff_hot; pm_summer 77.5 / 77.5 / 80.0 deg, pm_delay 59.9 / 60.9 / 58.6 deg, pm_accumulator 71.9 / 71.1 / 84.0 deg, pm_common_mode 112 deg at tt and ss_cold with no crossover of the accumulator CMFB loop at ff_hot (stability, signoff sim); pm_common_mode open.
   * - F12
     - Benches and records did not describe the core (clock loads, includes, empty files, datasheet figures, CI minutes).
     - minor
     - Each repaired: block benches from make block, empty files removed, datasheet figures from their sources, minutes from measured times.
     - make block; CI log
     - make block runs every block bench at a named corner; the empty sparse files are removed; datasheet figures taken from model/coeffs.py and the named runs; sfdr and wakeup minutes set from the estimated cost, 95 and 60.

4. Findings on the revised plan
------------------------------------------------------------------------------

The revised plan was read once more, with switch resistance on the kit's
corners and the filter's own transient in an ideal model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Result so far
   * - V1
     - A line at VDD + 0.4 V gave 594 to 951 ohm at 0.80 V, ss, -20 C, 1.08 V, too slow for the 1 ns correct slot.
     - serious
     - Lines regulated to an absolute 1.50 to 1.58 V, switches on the upper part of the swing sized for their slot.
     - clock bench (level and switch resistance at 1.08 and 1.32 V); SOA rows
     - Lines 1.527 to 1.536 V (tt), 1.507 to 1.546 V (ss_cold, kc 10/0.13 um at 0.8 V: 420 to 480 ohm) and 1.531 to 1.548 V (ff_hot) with zp_clkgen and zp_bias (clock.sp); see R1.
   * - V2
     - 100 uA of booster charge at six instants a period could droop vboost by 42 mV.
     - serious
     - Bootstrap capacitors recharge from vboost over each line's low time; droop of 5 mV or less.
     - clock bench prints the largest droop of vboost
     - vboost droops 6.9 mV (tt), 14.7 mV (ss_cold) and 8.0 mV (ff_hot) on a 118 pF reservoir (clock.sp); not met; open.
   * - V3
     - The SFDR record could start before valid, 4 to 12 running periods in, costing up to 20 dB.
     - serious
     - Record from valid; until zp_seq exists dl_rst is released 1.5 us after pd falls and the record starts 24 periods later.
     - sfdr bench prints record_start_us and periods_before_record
     - dl_rst is released 1.5 us after pd falls and the record starts 24 periods later, at 2.75 us; the sfdr bench prints record_start_us and periods_before_record.
   * - V4
     - The capacitor count left out branch 2's second bank and the predict copies.
     - serious
     - The accumulator predicts with its own branch capacitors, predict copies only in the delay stages and summer, budget 650 units per side.
     - model/coeffs.py prints the count; tests/test_coeffs.py
     - 564 units per side with both banks of branch 2 and every predict copy, against 650 (model/coeffs.py).
   * - V5
     - 150 plus 12 per booster within 400 transistors allowed 20 lines where about 22 are needed.
     - minor
     - About 450 transistors for the clock system.
     - transistor count in the README; cost per period
     - 448 transistors in the clock system (zp_clkgen 324, 18 boosters of 6, zp_vboost 16); its cost is 17 s a period (S5).
   * - V6
     - The accumulator had no slot for a separate input short, and the output is not a staircase in every slot.
     - minor
     - No separate short; the output is valid in c1, c3 and c5 and held on its load in between.
     - sfdr slot-mean record
     - The record reads the correct slots 0.2 ns before kc falls and also takes the slot mean; tests/test_record.py covers a predict-slot error.

5. Review of the second cut's changes
------------------------------------------------------------------------------

The second cut departs from the plan in the points listed below. One reviewer
who had no part in the design read them against the specification, the plan
and the netlists, with one ngspice run of the clock bench, and reported the
faults below. Each is open unless its fix is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - Id
     - Change and failing case
     - Severity
     - Fix or reason for none
     - Covering run or test
     - Result so far
   * - S1
     - Predict copies equal to the main capacitors instead of about half (644 unit cells per side with the larger C_e). No fault shown; t1's load rises from 103.5 to 111 units per side.
     - none
     - kept
     - model/coeffs.py, tests/test_coeffs.py
     - 644 units per side against 650.
   * - S2
     - Summer C_e of 16 units: the summer's correct-slot crossover is still only 53 MHz at tt and 40 MHz at ss_cold (tau 3.0 and 4.0 ns), so t1 keeps about 1.4e-3 at the end of phi2 where 1e-4 is needed; a 26% kick at c4 needs tau of 1.9 ns or less.
     - serious
     - more beta times gm in the summer (C_e against a smaller input pair, or more current); not done
     - stability bench (fc_sd_correct_mhz); benches/blocks/delay_line.sp (t1_last_4ns_rel)
     - open
   * - S3
     - vboost in its own cell zp_vboost, holding (vdd + vboost)/2 at a MOS diode: the settled line level spans 1.455 to 1.598 V, lines overshoot to 1.656 V (ff_hot) and 1.687 V (ss, -20 C, 1.32 V) for 0.03 to 0.23 ns at each rise, and kc at 1.455 V gives 897 to 966 ohm on a 10/0.13 um switch at 0.8 V.
     - serious
     - regulate a replica line against a reference that does not move with process and temperature, aim near 1.53 V, remove the overshoot; the reference is now a bandgap (R1)
     - benches/blocks/clock.sp; soa_reports rows
     - see R1
   * - S4
     - Boosters without the shared pre-drive and kick signals: the 60 MHz lines (kc, kp, kpa) do not recharge their bootstrap capacitors within their 10 ns low time at ss_cold, and vboost ripples 22 to 41 mV, so kc's level, and the three branches' switch resistance, depends on the slot.
     - serious
     - pre-drive kc, kp and kpa to vdd or widen the recharge devices, and a faster vboost; recharge devices widened
     - benches/blocks/clock.sp
     - kp and kpa sit about 25 mV below the other lines at ss_cold (boost_level); open
   * - S5
     - A clock system of 448 transistors (zp_clkgen 324) with RC-timed instants: 17 s of CPU a period alone and about 30 s for the whole macro, over the 20 s budget; at ss_cold the rise comes 1.7 ns after the normal fall.
     - blocking
     - a generator of about 120 hand-drawn devices with instants timed by gate delays from ck; not done
     - cpu_s_per_period of the sfdr and wakeup benches; clock.sp
     - open
   * - S6
     - vocm-side CMFB refresh switches of zp_ota on p1a (port ph1b), refresh capacitors a quarter of the sense capacitors. No fault shown; the common mode settles in about 20 periods, before the record.
     - none
     - kept
     - delay_line.sp common mode per slot
     - 1.2 to 4.5 mV between slots at the three corners.
   * - S7
     - Stage currents of 2.0, 1.0, 0.5, 0.5 and 2.5 mA. No fault shown: about 7.3 mA at tt with the clock system's 0.29 mA.
     - none
     - kept
     - idd_running
     - see the wakeup rows
   * - S8
     - The settle bench drives zp_acc from hand-written line sources (kc at 1.54 V, a 7.73 ns read window), while the real ss_cold lines give 6.1 to 6.4 ns and kc at 1.455 V: the bench is optimistic.
     - blocking
     - drive zp_acc from the real clock system with zp_bias started from its operating point; not done, so acc_settling stays pending
     - settle bench
     - open
   * - S9
     - The whole-macro benches run with a 0.1 ns step ceiling, which alone forces about 500 points a period.
     - serious
     - instants timed by gate delays, then no ceiling (as S5)
     - cpu_s_per_period of the sfdr and wakeup benches
     - open

6. Line level in the core
------------------------------------------------------------------------------

The finding below came from runs of the built core, not from a review reading.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run or test
     - Result so far
   * - R1
     - Stability passed on 1.54 V gates while the lines reached 1.13 V (tt) and 1.06 V (ss_cold).
     - blocking
     - Bandgap vboost reference; boosters sized for their routes.
     - stability (line_level rows)
     - Lines 1.510 to 1.548 V at every corner; pm rows met.

   * - G1
     - Accumulator lost 0.17 dB at ff_hot: vocm at 0.56 V, on 13 kohm, sat below the opamp's input common mode.
     - serious
     - vocm from a PNP and a PTAT current, 2 kohm source.
     - acc_tone (acc_tone_gain)
     - acc_tone -0.077 dB, passband_gain -0.163 dB at ff_hot.
