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
     - RESULT_O1
   * - B1
     - Summer opamp at 0.55 mA could not settle t1 (5.3 pF per side) to 1e-4.
     - blocking
     - Summer 2.0 mA, first delay block 1.0 mA, plus the O1 schedule.
     - sfdr bench at every corner; tap error printed by the sfdr bench
     - RESULT_B1
   * - O2
     - The DAC step raced the end of phi2, so 20% of x[n+1] leaked into the sample at ss_cold.
     - serious
     - dac_clk rises at the start of c1.
     - passband_gain at ss_cold
     - RESULT_O2
   * - O3
     - Reconnecting an empty branch to t1 8 ns before branch 0 sampled kicked t1 by 28%.
     - serious
     - O1 schedule: every connection has 16 ns or more before its branch closes.
     - sfdr bench
     - RESULT_O3
   * - O4
     - A fixed 0.65 V Vicm cut the opamp output window at ff_hot.
     - serious
     - Vicm from a replica of the input device and tail.
     - sfdr bench at ff_hot; output window printed by the stability bench
     - RESULT_O4
   * - L1
     - A supply ramp with pd low could lock the Johnson divider in its two-state loop and raise valid early.
     - serious
     - Self-correcting divider; zp_clkgen and zp_seq held in reset until bias_ok.
     - startup bench; tests/test_clkgen_states.py starts the divider from each of its eight states
     - RESULT_L1
   * - L2
     - Booster devices saw 1.92 to 2.05 V at 1.32 V supply.
     - serious
     - Cascoded pull-downs, boosted level near VDD + Vicm and at most VDD + 0.5 V, lines low until bias_ok.
     - stress_v and stress_margin_v printed by the sfdr and wakeup benches; row boost_stress
     - RESULT_L2
   * - L3
     - In the evaluate state the opamp inputs and CMFB node see only capacitors, so .ac ran at a railed bias point.
     - serious
     - Bench-only DC paths open at loop frequencies; the bench fails when the .op output common mode is over 20 mV from Vocm.
     - stability bench
     - RESULT_L3
   * - B2
     - Accumulator opamp at 1.3 mA missed 7 ns at ss_cold (array of 175 units, beta about 0.33).
     - serious
     - 1.8 mA and the array restated.
     - acc_settling, 40 mismatch samples at ss_cold
     - RESULT_B2
   * - B3
     - CI was estimated at twice its 30-minute target.
     - serious
     - Short offset fixtures, shorter wakeup bench, faults on short benches, minutes = 60 on sfdr, one sfdr run timed first.
     - CI log, time per bench
     - RESULT_B3
   * - L4
     - A fixed count released dl_rst before the bias had settled.
     - minor
     - dl_rst follows bias_ok; valid 24 periods later.
     - wakeup bench; sequencer bench (zp_seq not built yet)
     - RESULT_L4
   * - B4
     - Summer P-CDS residual at its 1e-3 budget with A0 = 40 dB at ff_hot.
     - minor
     - Summer opamp A0 of 46 dB or more.
     - stability bench prints each opamp's A0
     - RESULT_B4
   * - O5, B5
     - Capacitor and current totals were understated.
     - minor
     - Budgets restated (about 7.6 mA, about 460 units per side).
     - idd_running; unit count printed by model/coeffs.py
     - RESULT_B5

2. Cases from the second review
------------------------------------------------------------------------------

A second reading of the plan raised three cases. Each was checked with the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Case
     - Disposition
     - Covering run or test
   * - R1
     - The post filter sees the uncorrected predict slots, so offset and gain error read only at the dump instant are hidden.
     - RESULT_R1_FIX
     - RESULT_R1_RUN
   * - R2
     - With Vicm at 0.60 V (ss, -20 C) and a 1.32 V supply, a boosted line at VDD + Vicm puts 1.52 V across a switch.
     - RESULT_R2_FIX
     - RESULT_R2_RUN
   * - R3
     - Phase margin checked only in the heavily loaded phase; the summer and delay opamps run with a much lighter load in phi1.
     - RESULT_R3_FIX
     - RESULT_R3_RUN
