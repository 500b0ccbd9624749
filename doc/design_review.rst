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
     - Schedule built into zp_clkgen and zp_acc and drawn in doc/timing.png; sfdr run open (does not finish in 60 minutes).
   * - B1
     - Summer opamp at 0.55 mA could not settle t1 (5.3 pF per side) to 1e-4.
     - blocking
     - Summer 2.0 mA, first delay block 1.0 mA, plus the O1 schedule.
     - sfdr bench at every corner; tap error printed by the sfdr bench
     - Summer 2.0 mA (zp_ota k = 8); t1 still moves 1.0e-3 of full scale in the last ns of phi2 (delay_line.sp, tt); open.
   * - O2
     - The DAC step raced the end of phi2, so 20% of x[n+1] leaked into the sample at ss_cold.
     - serious
     - dac_clk rises at the start of c1.
     - passband_gain at ss_cold
     - dac_clk rises at the start of c1 (zp_clkgen); passband_gain run open.
   * - O3
     - Reconnecting an empty branch to t1 8 ns before branch 0 sampled kicked t1 by 28%.
     - serious
     - O1 schedule: every connection has 16 ns or more before its branch closes.
     - sfdr bench
     - Branch 0 connects at c3 and branch 1 at c4; sfdr run open.
   * - O4
     - A fixed 0.65 V Vicm cut the opamp output window at ff_hot.
     - serious
     - Vicm from a replica of the input device and tail.
     - sfdr bench at ff_hot; output window printed by the stability bench
     - Replica Vicm in zp_bias; the ff_hot window is not met with the short input pair (A0 27.6 dB, ota_ac.sp); open.
   * - L1
     - A supply ramp with pd low could lock the Johnson divider in its two-state loop and raise valid early.
     - serious
     - Self-correcting divider; zp_clkgen and zp_seq held in reset until bias_ok.
     - startup bench; tests/test_clkgen_states.py starts the divider from each of its eight states
     - Self-correcting counter in zp_clkgen; tests/test_clkgen_states.py passes from all eight states; startup run open.
   * - L2
     - Booster devices saw 1.92 to 2.05 V at 1.32 V supply.
     - serious
     - Cascoded pull-downs, boosted level near VDD + Vicm and at most VDD + 0.5 V, lines low until bias_ok.
     - stress_v and stress_margin_v printed by the sfdr and wakeup benches; row boost_stress
     - Cascoded pull-downs in zp_boost; stress figures are printed by the sfdr and wakeup benches, whose runs are open; the level follows vicm, which is too high now.
   * - L3
     - In the evaluate state the opamp inputs and CMFB node see only capacitors, so .ac ran at a railed bias point.
     - serious
     - Bench-only DC paths open at loop frequencies; the bench fails when the .op output common mode is over 20 mV from Vocm.
     - stability bench
     - DC paths and the 20 mV check are in the bench; the check fires, and the operating point does not converge with the present bias; open.
   * - B2
     - Accumulator opamp at 1.3 mA missed 7 ns at ss_cold (array of 175 units, beta about 0.33).
     - serious
     - 1.8 mA and the array restated.
     - acc_settling, 40 mismatch samples at ss_cold
     - zp_ota_acc at 8.25 units (about 2.06 mA); 1.6 to 6.7% left at the end of the slot (settle, ss_cold, 40 samples); open.
   * - B3
     - CI was estimated at twice its 30-minute target.
     - serious
     - Short offset fixtures, shorter wakeup bench, faults on short benches, minutes = 60 on sfdr, one sfdr run timed first.
     - CI log, time per bench
     - CI prints the time of each stage. Clean-clone run: unit tests 115 s, signoff 3,602 s, set by the sfdr runs hitting their 60 minutes at tt and ff_hot; open.
   * - L4
     - A fixed count released dl_rst before the bias had settled.
     - minor
     - dl_rst follows bias_ok; valid 24 periods later.
     - wakeup bench; sequencer bench (zp_seq not built yet)
     - dl_rst is released by the bench 1.0 us after pd falls until zp_seq exists; open.
   * - B4
     - Summer P-CDS residual at its 1e-3 budget with A0 = 40 dB at ff_hot.
     - minor
     - Summer opamp A0 of 46 dB or more.
     - stability bench prints each opamp's A0
     - zp_ota A0 40.3 dB at tt after the input-capacitance cut (ota_ac.sp); not met; open.
   * - O5, B5
     - Capacitor and current totals were understated.
     - minor
     - Budgets restated (about 7.6 mA, about 460 units per side).
     - idd_running; unit count printed by model/coeffs.py
     - 496 units per side (model/coeffs.py); idd_running run open.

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
     - Held. Project rows boost_stress (every corner) and boost_stress_high_supply (ss, -20 C, 1.32 V) judge the stress margin over power-down and wake-up. The level still follows vicm, so the fix (a booster reference of its own, at most VDD + 0.5 V) is still open.
     - wakeup bench, stress_margin_v; open (the run does not finish within its minutes).
   * - R3
     - Phase margin checked only in the heavily loaded phase; the summer and delay opamps run with a much lighter load in phi1.
     - serious
     - Held. The stability bench runs every summer, delay and accumulator loop in its predict and correct states with that state's own load, and each row takes the least margin.
     - stability bench; the first-pass networks gave 49.8 deg for the delay block in predict (light load) against 100.6 deg in correct, which confirms the case; open.
