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
           [zp_vboost] --> vboost, the boosters' reference
```

## 1. Results

The table gives the state of every row of the specification. Each figure names the run that made
it and whether it comes from the schematic (transistors) or the model; no figure comes from an
extracted layout yet. Rows not met stand in signoff/pending with their reason.

| row | limit | state | figure and run |
|---|---|---|---|
| sfdr, every corner | >= 48 dBc | pending | no figure: the whole-core tone run stops with "timestep too small" at 2.195 us (tt) and 1.671 us (ss_cold), before its record at 2.75 us (sfdr, CI run, schematic); at ff_hot the run was still going after 70 minutes when this cut was recorded |
| sfdr_typical | >= 52 dBc at tt | pending | as sfdr |
| passband_gain | +/- 0.2 dB | pending | as sfdr |
| acc_settling | <= 7 ns, 40 samples at ss_cold | pending | 6.59 to 7.06 ns over the 40 samples (settle, CI run, schematic, hand-written line sources, which the review found optimistic) |
| offset | < 6 mV, 3 sigma | pending | bench and model not built |
| wakeup | <= 2 us | pending | 2.25 us (tt), 2.15 us (ff_hot); at ss_cold the run stops with "timestep too small" at 2.703 us (wakeup, CI run, schematic) |
| idd_running | <= 9 mA at tt | met | 5.68 mA (wakeup, tt, CI run, schematic); 9.09 mA at ff_hot for information |
| idd_powered_down | <= 2 uA at tt | met | 0.069 uA (wakeup, tt, CI run, schematic, taken from the transient with clk running); 2.34 uA at ff_hot for information |
| pm_summer | >= 50 deg | pending | 49.6 (tt), 72.4 (ss_cold), 71.7 deg (ff_hot), every switch gate at the least boosted line level of that corner (stability, signoff sim at tt and the same deck by tools/run_block.py at ss_cold and ff_hot, schematic) |
| pm_delay | >= 50 deg | pending | 32.7 (tt), 9.7 (ss_cold), 51.8 deg (ff_hot) (stability, as pm_summer) |
| pm_accumulator | >= 50 deg | met | 60.7 (tt), 62.4 (ss_cold), 66.4 deg (ff_hot) (stability, as pm_summer) |
| pm_common_mode | >= 50 deg | pending | 124.8 (tt), 98.0 deg (ss_cold); at ff_hot the accumulator's CMFB loop gain stays below 1, so no crossover (stability, as pm_summer) |
| line_level_min, line_level_max (project rows) | 1.50 to 1.58 V | pending | 1.133 to 1.151 V (tt), 1.064 to 1.091 V (ss_cold), 1.259 to 1.282 V (ff_hot): zp_lines fed from zp_bias as in zp_core, on each line's switch gates (stability, as pm_summer) |
| bias_startup | <= 0.5% | met | 2.0e-5 % (tt), 1.9e-3 % (ss_cold), 1.4e-5 % (ff_hot) (startup, CI run, schematic) |
| model_agreement | <= 2 dB | pending | model not built |
| image_band (stretch) | >= 60 dB | pending | model not built; the quantised coefficients alone give 66.15 dB (model/coeffs.py) |
| sfdr_yield (stretch) | >= 95% | pending | model not built |
| seq_bench, seq_setup_slack, seq_hold_slack, seq_route_drc | see the specification | pending | zp_seq not built |
| soa_reports, soa_reports_high_supply (project rows) | 0 reports | pending | 544,976 (tt), 453,257 (ff_hot) and 1,186,930 (ss, -20 C, 1.32 V) reports after the initial transient solution, many from rejected Newton iterates; the waveforms give at most 1.28, 1.37 and 1.45 V from a boosted line to a switched node (wakeup, CI run) |

In the whole core the boosted lines reach only 1.30 V at tt, 1.39 V at ff_hot and 1.50 V at ss,
-20 C, 1.32 V (line_high_v of the wakeup runs), against 1.50 to 1.59 V in the clock bench, whose
vbn comes from a stand-in diode rather than zp_bias; the switches of the signal path therefore run
with far less drive than they were sized for.

The whole macro costs about 33 s of CPU per input period at tt on average over the first 2.2 us
(1,457 s for 44 periods, 20 of them before the clocks start; sfdr, CI run), against the budget of
20 s. The clock system alone costs about 17 s (clock.sp). The simulator tolerance (reltol 1e-3 with a
0.2 ns step ceiling) was not chosen by the planned comparison with a reltol 3e-5 run: that run did
not reach the end of its ten running periods within this cut.

Block figures from the design runs (schematic) are listed below.

| figure | value | run |
|---|---|---|
| zp_ota A0, over +/- 0.2 V per side | 39.8 dB (tt), 41.0 dB (ss_cold), 30.4 dB (ff_hot) | benches/blocks/ota_ac.sp |
| vicm | 0.617 V (tt), 0.640 V (ss_cold), 0.599 V (ff_hot) | benches/blocks/ota_ac.sp |
| vocm over 1.08 to 1.32 V and -20 to 85 C | 0.587 to 0.613 V (tt), 0.636 to 0.669 V (ss), 0.542 to 0.560 V (ff) | benches/blocks/bias_tran.sp |
| bias_ok after pd falls, slowest line to 0.5% | 0.96 and 0.59 us (tt), 1.33 and 0.85 us (ss_cold), 0.71 and 0.46 us (ff_hot) | benches/blocks/bias_tran.sp |
| complex error at the tone: summer, t2, t3, t4 | 5.7e-3, 1.3e-3, 7.4e-4, 8.4e-4 (tt); 1.9e-2, 3.1e-3, 1.4e-3, 1.8e-3 (ss_cold); 7.6e-3, 1.9e-3, 1.0e-3, 1.2e-3 (ff_hot), with predict copies of half the main capacitors | benches/blocks/delay_line.sp |
| output common-mode step between slots, t1 to t4 | 3.1 / 3.2 / 1.6 / 1.2 mV (tt), 4.5 mV or less at every corner | benches/blocks/delay_line.sp |
| accumulator correct-slot tau, settle time, branch reset residual | 1.23 ns, 6.91 ns, 5.3e-5 % or less (ss_cold, one nominal sample, C_e 24 units) | benches/settle.sp |
| clock lines: least gap, least advance | 0.695 and 0.514 ns (tt), 0.693 and 0.719 ns (ss_cold, reltol 1e-4), 0.768 and 0.419 ns (ff_hot, reltol 1e-4) | benches/blocks/clock.sp |
| boosted level while high, and peak | 1.503 to 1.562 V, 1.602 V (tt); 1.435 to 1.553 V (ss_cold); 1.561 to 1.589 V, 1.656 V (ff_hot); 1.577 to 1.635 V, 1.687 V (ss, -20 C, 1.32 V) | benches/blocks/clock.sp, reltol 1e-4 |
| vboost droop at a shared fall | 21.0 mV (tt), 14.1 mV (ss_cold), 27.8 mV (ff_hot) | benches/blocks/clock.sp |
| clock system cost at tt, reltol 1e-3 | 17.1 s of CPU, 721 time points and 3,442 iterations per input period | benches/blocks/clock.sp |
| signal path with ideal lines, cost at tt, reltol 1e-3 | 8.3 s of CPU and about 500 time points per input period | whole signal path of the first integration, ideal 50-ohm line sources |
| transistors: zp_clkgen, zp_boost, zp_vboost | 324, 6 per line (18 lines), 16 | netlists |
| capacitors | 644 unit cells per side, both banks of branch 2 and every predict copy | model/coeffs.py |

## 2. Use

Only `SIGNOFF PASS` from the sign-off command `signoff` is a sign-off. The command is a required
tool of this project and is not part of it; `signoff help` describes it.

Two commands do all the set-up on a fresh machine (Python packages go into .venv):

| command | what it does |
|---|---|
| `make main` | netlists the schematics, runs the whole core at typical (bench sfdr) and prints its figures, then writes doc/spectrum_tt.png |
| `make test` | netlists the schematics and passes the unit tests |

Other targets: `make bench BENCH=settle CORNER=ss_cold` runs one sign-off bench at one corner,
`make block BENCH=delay_line CORNER=tt` runs one block bench of benches/blocks at one corner, and
`make signoff` runs the whole sign-off configuration. CI (.ci/run) runs the tests and then
`signoff run` on every configuration in signoff/.

The clean-clone CI run of this cut took about 2 minutes of set-up and netlisting and 123 s of
unit tests, then ran the sign-off benches in parallel on 8 cores. Their wall times were: settle
about 55 s a sample over its 40 samples, stability 18 s and startup 70 s a corner, wakeup 27 to 33
minutes a corner, and sfdr 24 minutes at tt and 13 minutes at ss_cold until each run stopped with
"timestep too small", while sfdr at ff_hot was still running after 70 minutes. The whole run is over the 30-minute aim because of the whole-core
benches (minutes = 95 for sfdr and 60 for wakeup).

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
