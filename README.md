# zanli-polyphase

zanli-polyphase is a hard macro on IHP SG13G2 that raises the sample rate of a DDFS DAC from
20 to 60 MS/s ahead of a simple on-chip post filter. It is a fully differential switched-capacitor
4th-order elliptic interpolator. The recursive part is direct form II at the input rate, three
polyphase branches share its chain of four active delay stages, and one time-shared accumulator
runs at the output rate. Predictive correlated double sampling (P-CDS) corrects the gain and offset
of every stage, so each stage uses one low-gain telescopic opamp. Its headline is image attenuation.
The architecture follows "A 120 MHz SC 4th-order elliptic interpolation filter with accurate gain
and offset compensation for direct digital frequency synthesizer" (U, Neves, Martins and Franca).

```
 inp/inn --+--> [zp_sumdelay] --t1--> [zp_adb] --t2--> [zp_adb] --t3--> [zp_adb] --t4
           |          ^  a1..a4, two capacitor sets  <------- t1..t4 ---------------+
           +---- x, t1..t4 ---> [zp_acc: b' array, three branches, hold] ---> outp/outn
 clk ----> [zp_clkgen] --> 18 logic lines --> [zp_boost] x 18 --> switch gates;  p1 p2 dac_clk rst
 pd -----> [zp_bias] --> vbn vbc vbp, Vocm, replica Vicm, bias_ok --> zp_clkgen reset
           [zp_vboost: bandgap and regulator] --> vboost, the boosters' supply
```

## 1. Results

The table gives the state of every row of the specification. Each figure names the run that made
it and whether it comes from the schematic (transistors) or the model; no figure comes from an
extracted layout yet. Rows not met stand in signoff/pending with their reason.

| row | limit | state | figure and run |
|---|---|---|---|
| sfdr, every corner | >= 48 dBc | pending | fails at ss_cold: 45.9 dBc, set by the 17.8125 MHz image (-45.9 dBc; -49.8 dBc at 22.1875 MHz); met at tt (49.7 dBc) and ff_hot (50.0 dBc, set by the 17.8125 MHz image) (sfdr deck run to its end by make tone at each corner, reltol 1e-4 with a 0.1 ns step ceiling, schematic). The cause of the ss_cold image is not analysed; the delay-line bench gives the summer a complex error at the tone of 1.9e-2 at ss_cold against 5.7e-3 at tt. In CI the bench stops at its 95-minute limit before the record, because the run costs about 70 s of CPU per input period |
| sfdr_typical | >= 52 dBc at tt | pending | fails at tt: 49.7 dBc on the slot-mean record, set by the 17.8125 MHz image; 56.0 dBc on the point-read record (sfdr deck run to its end by make tone, reltol 1e-4 with a 0.1 ns step ceiling, schematic); cause not analysed; in CI the bench stops at its 95-minute limit |
| passband_gain | +/- 0.2 dB | pending | fails at ss_cold (-0.231 dB); met at tt (-0.141 dB) and ff_hot (-0.163 dB) (sfdr deck run to its end by make tone at each corner, reltol 1e-4 with a 0.1 ns step ceiling, schematic); the accumulator alone gives -0.023 dB at ss_cold (acc_tone), and the rest of the ss_cold loss is not analysed; in CI the bench stops at its 95-minute limit |
| acc_settling | <= 7 ns, 40 samples at ss_cold | pending | 6.70 to 7.05 ns over the 40 samples, three above 7 ns (settle: signoff sim at ss_cold, schematic, hand-written line sources, which the review found optimistic) |
| offset | < 6 mV, 3 sigma | pending | bench and model not built |
| wakeup | <= 2 us | pending | met at tt (1.90 us) and ff_hot (1.75 us); fails at ss_cold with no figure, because the output common mode still moves by -19.7 mV over the last ten periods of the window, which ends 2.5 us after pd falls (wakeup: CI run, schematic) |
| idd_running | <= 9 mA at tt | met | 6.24 mA (wakeup, tt, as for wakeup); 3.80 mA at ss_cold and 9.74 mA at ff_hot for information |
| idd_powered_down | <= 2 uA at tt | met | 0.131 uA (wakeup, tt, as for wakeup, taken from the transient with clk running); 0.009 uA at ss_cold and 3.40 uA at ff_hot for information |
| pm_summer | >= 50 deg | met | 77.3 (tt), 77.5 (ss_cold), 78.4 deg (ff_hot), every switch gate at the least line level of that corner's run (stability by tools/run_block.py and stability_post.py at each corner, schematic) |
| pm_delay | >= 50 deg | met | 59.6 (tt), 60.5 (ss_cold), 57.7 deg (ff_hot), the predict state of the first delay block (stability, as pm_summer) |
| pm_accumulator | >= 50 deg | met | 71.4 (tt), 70.8 (ss_cold), 81.3 deg (ff_hot) (stability, as pm_summer) |
| pm_common_mode | >= 50 deg | pending | 112.2 (tt), 111.0 deg (ss_cold); at ff_hot the accumulator's CMFB loop gain stays below 1, so no crossover (stability, as pm_summer) |
| bias_startup | <= 0.5% | met | 0 % at the printed precision at tt, ss_cold and ff_hot (startup by tools/run_block.py at each corner, schematic) |
| model_agreement | <= 2 dB | pending | model not built |
| image_band (stretch) | >= 60 dB | pending | model not built; the quantised coefficients alone give 66.15 dB (model/coeffs.py) |
| sfdr_yield (stretch) | >= 95% | pending | model not built |
| seq_bench, seq_setup_slack, seq_hold_slack, seq_route_drc | see the specification | pending | zp_seq not built |
| line_level_min, line_level_max (project rows) | 1.50 to 1.58 V | met | 1.527 to 1.540 V (tt), 1.510 to 1.545 V (ss_cold), 1.531 to 1.548 V (ff_hot): zp_lines fed from zp_bias as in zp_core, on each line's switch gates and estimated route (stability, as pm_summer) |
| vboost_startup (project row) | <= 0.5% | met | 0 % at the printed precision at tt, ss_cold and ff_hot (startup, as bias_startup) |
| acc_tone_gain (project row) | +/- 0.1 dB | met | -0.038 (tt), -0.023 (ss_cold), -0.077 dB (ff_hot): the accumulator's gain at 2.1875 MHz from x and the taps to the output, on the lines of zp_lines at 1.509 to 1.549 V (acc_tone: signoff sim at tt, tools/run_block.py and acc_tone_post.py at ss_cold and ff_hot, schematic) |
| soa_reports, soa_reports_high_supply (project rows) | 0 reports | pending | 841 (tt), 240 (ss_cold), 10,521 (ff_hot) and 124,790 (ss, -20 C, 1.32 V) reports after the initial transient solution, worst excess 0.16, 0.32, 5.57 and 0.48 V, many from rejected Newton iterates; the saved waveforms give a highest line of 1.568, 1.594, 1.575 and 1.564 V and at most 1.567, 1.578, 1.546 and 1.552 V from a boosted line to a switched node (wakeup, as for wakeup) |

The boosted lines hold 1.519 to 1.536 V (tt), 1.514 to 1.543 V
(ss_cold), 1.521 to 1.548 V (ff_hot) and 1.507 to 1.526 V (ss, -20 C, 1.32 V) over the last ten
periods of the whole-core wakeup runs, and 1.519 to 1.536 V (tt), 1.516 to 1.543 V (ss_cold) and
1.521 to 1.548 V (ff_hot) over the sfdr records, with an estimated route load on each line. The
output spectrum at tt is drawn in doc/spectrum_tt.png (make main).

![spectrum at tt](doc/spectrum_tt.png)

The whole macro costs 72.5 s of CPU per input period at tt on average over its 6.05 us sfdr run
(2,506 time points a period; 68.6 and 70.1 s at ss_cold and ff_hot, three runs side by side with a
CI run on the machine), against the budget of 20 s. The 0.1 ns step ceiling alone forces 500 points
a period; at reltol 1e-3 the whole-core runs stop with "timestep too small" at the instants of
zp_clkgen and at the bandgap. The wakeup runs in CI cost 71.0 to 82.5 s a period. The simulator tolerance
was not chosen by the planned comparison with a reltol 3e-5 run.

Block figures from the design runs (schematic) are listed below.

| figure | value | run |
|---|---|---|
| zp_ota A0, over +/- 0.2 V per side | 39.8 dB (tt), 41.0 dB (ss_cold), 30.4 dB (ff_hot) | benches/blocks/ota_ac.sp |
| vicm | 0.617 V (tt), 0.640 V (ss_cold), 0.599 V (ff_hot) | benches/blocks/ota_ac.sp |
| vocm over 1.08 to 1.32 V and -20 to 85 C | 0.584 to 0.610 V (tt), 0.575 to 0.601 V (ss), 0.592 to 0.616 V (ff) | benches/blocks/bias_tran.sp |
| bias_ok after pd falls, slowest line to 0.5% | 0.96 and 0.59 us (tt), 1.30 and 0.83 us (ss_cold), 0.71 and 0.46 us (ff_hot) | benches/blocks/bias_tran.sp |
| complex error at the tone: summer, t2, t3, t4 | 5.7e-3, 1.3e-3, 7.4e-4, 8.4e-4 (tt); 1.9e-2, 3.1e-3, 1.4e-3, 1.8e-3 (ss_cold); 7.6e-3, 1.9e-3, 1.0e-3, 1.2e-3 (ff_hot), with predict copies of half the main capacitors | benches/blocks/delay_line.sp |
| output common-mode step between slots, t1 to t4 | 3.1 / 3.2 / 1.6 / 1.2 mV (tt), 4.5 mV or less at every corner | benches/blocks/delay_line.sp |
| accumulator correct-slot tau, settle time, branch reset residual | 1.23 ns, 6.91 ns, 5.3e-5 % or less (ss_cold, one nominal sample, C_e 24 units) | benches/settle.sp |
| clock lines: least gap, least advance | 0.890 and 0.547 ns (tt), 1.032 and 0.779 ns (ss_cold), 0.815 and 0.437 ns (ff_hot) | benches/blocks/clock.sp (zp_clkgen, zp_lines and zp_bias, reltol 1e-4) |
| boosted level while high, with zp_clkgen | 1.527 to 1.536 V (tt), 1.507 to 1.546 V (ss_cold), 1.531 to 1.548 V (ff_hot); kc 10/0.13 um at 0.8 V: 283 to 294, 420 to 480 and 206 to 212 ohm | benches/blocks/clock.sp |
| boosted level while high, and highest line or bootstrap node, on source drives after a pd release | 1.527 to 1.541 V, 1.588 V (tt); 1.509 to 1.545 V, 1.599 V (ss_cold); 1.531 to 1.548 V, 1.594 V (ff_hot); 1.512 to 1.531 V, 1.584 V (ss, -20 C, 1.32 V); 1.537 to 1.550 V, 1.597 V (ff, 85 C, 1.08 V); no SOA report after the initial solution but at ss_cold (75, at most 12 mV over) | benches/blocks/boost_level.sp with boost_level_post.py |
| vboost droop at a shared fall | 6.9 mV (tt), 14.7 mV (ss_cold), 8.0 mV (ff_hot) | benches/blocks/clock.sp |
| vboost after pd falls: within 0.5% of its idle level, and its shift from idle to running lines | 0.67 us and 5.0 mV (tt), 1.01 us and 8.5 mV (ss_cold), 0.57 us and 4.0 mV (ff_hot), 1.08 us and 7.7 mV (ss, -20 C, 1.32 V), 0.62 us and 7.4 mV (ff, 85 C, 1.08 V) | benches/blocks/boost_level.sp |
| clock system cost at tt | 577 s of CPU, 52,113 time points and 179,936 iterations for the 1.82 us run, whose first 1.5 us hold zp_clkgen in reset until bias_ok | benches/blocks/clock.sp, reltol 1e-4 |
| signal path with ideal lines, cost at tt, reltol 1e-3 | 8.3 s of CPU and about 500 time points per input period | whole signal path of the first integration, ideal 50-ohm line sources |
| transistors: zp_clkgen, zp_boost, zp_vboost | 324, 10 per line (18 lines), 25 and two pnpMPA | netlists |
| capacitors | 644 unit cells per side, both banks of branch 2 and every predict copy | model/coeffs.py |

## 2. Use

Only `SIGNOFF PASS` from the sign-off command `signoff` is a sign-off. The command is a required
tool of this project and is not part of it; `signoff help` describes it.

Two commands do all the set-up on a fresh machine (Python packages go into .venv):

| command | what it does |
|---|---|
| `make main` | netlists the schematics, runs the whole core at typical (the sfdr deck, to its end) and prints its figures, then writes doc/spectrum_tt.png |
| `make test` | netlists the schematics and passes the unit tests |

Other targets: `make tone CORNER=ss_cold` runs the sfdr deck to its end at one corner,
`make bench BENCH=settle CORNER=ss_cold` runs one sign-off bench at one corner,
`make block BENCH=delay_line CORNER=tt` runs one block bench of benches/blocks at one corner, and
`make signoff` runs the whole sign-off configuration. CI (.ci/run) runs the tests and then
`signoff run` on every configuration in signoff/.

CI runs every sign-off bench in parallel. The whole-core benches set its length: wakeup took 71 to
83 s of CPU a period in the last CI run, 59 to 69 minutes a corner, and finished within its
95-minute limit, while sfdr needs about two
hours a corner and is stopped at its 95-minute limit, so its rows stay pending in CI. `make tone
CORNER=...` runs the sfdr deck to its end outside CI. The whole run is over the 30-minute aim
because of the whole-core benches.

## 3. Contents

| path | contents |
|---|---|
| xschem/ | one schematic per leaf cell, with a reason beside each device size |
| spice/ | zp_core.spice (the core) and zanli_polyphase.spice (the top) |
| benches/ | ngspice testbenches of the sign-off rows and their Python post-processing |
| benches/blocks/ | block benches used while designing, run by tools/run_block.py |
| measure/ | measurements used by the benches (spectrum, record, settling, line timing, loop gain, SOA reports, run cost) |
| model/ | coefficient design and quantisation (model/coeffs.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review record, failures, timing diagram |
| tools/ | netlisting, block runner, line-source generator and plotting scripts |
| tests/ | unit tests and the planted faults |

## 4. Documents

doc/datasheet.md describes the macro, its ports, clocking and blocks. doc/design_review.rst keeps
the review findings with their covering runs, and doc/failures.md the design failures met.
