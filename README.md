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
 clk ----> [zp_clkgen] --> 28 phase lines --> [zp_boost] x 29 --> switch gates;  dac_clk
 pd -----> [zp_bias] --> vbn vbc vbp, Vocm, replica Vicm, bias_ok --> zp_clkgen reset
```

## 1. Results

The table gives the state of every row of the specification. Each figure names the run that made
it and whether it comes from the schematic (transistors) or the model. Rows not met stand in
signoff/pending with their reason.

| row | limit | state | figure and run |
|---|---|---|---|
| sfdr, every corner | >= 48 dBc | pending | no whole-core figure: 5.45 us of the core does not finish in 60 minutes (a 0.165 us smoke run of the first core took 10 minutes, 400 ns of the present clock system alone 15 minutes) |
| sfdr_typical | >= 52 dBc at tt | pending | as sfdr |
| passband_gain | +/- 0.2 dB | pending | as sfdr |
| acc_settling | <= 7 ns, 40 samples at ss_cold | pending | 1.6 to 6.7% of the step left at the end of the 8.3 ns slot (settle, ss_cold, 40 samples, schematic) |
| offset | < 6 mV, 3 sigma | pending | bench and model not built |
| wakeup | <= 2 us | pending | whole-core wake-up run does not finish in 30 minutes (schematic) |
| idd_running | <= 9 mA at tt | pending | as wakeup; block budgets add to about 7.6 mA |
| idd_powered_down | <= 2 uA at tt | pending | as wakeup; zp_bias alone leaks 0.70 uA at ff_hot (bias_tran.sp, schematic) |
| pm_summer, pm_delay, pm_accumulator, pm_common_mode | >= 50 deg | pending | the bench's operating point does not converge with the present bias (stability, tt, schematic) |
| bias_startup | <= 0.5% | pending | 16 us of zp_bias with zp_clkgen did not finish within 20 minutes (startup, tt, schematic) |
| model_agreement | <= 2 dB | pending | model not built |
| image_band (stretch) | >= 60 dB | pending | model not built; the quantised coefficients alone give 66.15 dB (model/coeffs.py) |
| sfdr_yield (stretch) | >= 95% | pending | model not built |
| seq_bench, seq_setup_slack, seq_hold_slack, seq_route_drc | see the specification | pending | zp_seq not built |
| boost_stress, boost_stress_high_supply (project rows) | margin >= 0 V | pending | as wakeup |

Block figures from the design runs (schematic, tt unless named) are listed below.

| figure | value | run |
|---|---|---|
| zp_ota A0, k = 8 | 40.3 dB (tt), 39.7 dB (ss_cold), 27.6 dB (ff_hot) | benches/blocks/ota_ac.sp |
| zp_ota input capacitance, k = 8 | about 45 fF per side | operating point of the opamp alone |
| delay-stage gain error after P-CDS | -1.17e-3 (summer), +1.25e-3, -1.53e-3, +1.48e-3 | benches/blocks/delay_line.sp |
| accumulator branch gains | -1e-4, +6.6e-3, +6.6e-3 | benches/blocks/acc_gain.sp |
| capacitors | 496 units per side | model/coeffs.py |
| clock lines: least non-overlap gap, least advance | 0.441 ns and 0.265 ns (tt), 0.572 and 0.303 ns (ss_cold), 0.403 and 0.267 ns (ff_hot) | benches/blocks/phases.sp, 250 to 400 ns |
| boosted level above vdd, reference 0.5 V through 1 kohm | 0.22 to 0.38 V (tt); the reference sags to 0.34 V under 95 uA of booster load | benches/blocks/phases.sp |
| transistors: zp_clkgen, zp_boost | 382, 15 per line | tools/gen_clock.py |

## 2. Use

Only `SIGNOFF PASS` from the sign-off command `signoff` is a sign-off. The command is a required
tool of this project and is not part of it; `signoff help` describes it.

Two commands do all the set-up on a fresh machine (Python packages go into .venv):

| command | what it does |
|---|---|
| `make main` | netlists the schematics, runs the whole core at typical (bench sfdr) and prints its figures, then writes doc/spectrum_tt.png |
| `make test` | netlists the schematics and passes the unit tests |

Other targets: `make bench BENCH=settle CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off configuration. CI (.ci/run) runs the tests and then
`signoff run` on every configuration in signoff/.

## 3. Contents

| path | contents |
|---|---|
| xschem/ | one schematic per leaf cell, with a reason beside each device size |
| spice/ | zp_core.spice (the core) and zanli_polyphase.spice (the top) |
| benches/ | ngspice testbenches of the sign-off rows and their Python post-processing |
| benches/blocks/ | block benches used while designing |
| measure/ | measurements used by the benches (spectrum, settling, wake-up, phase margin) |
| model/ | coefficient design and quantisation (model/coeffs.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review record, failures, timing diagram, plots |
| tools/ | netlisting and plotting scripts |
| tests/ | unit tests |

## 4. Documents

doc/datasheet.md describes the macro, its ports, clocking and blocks. doc/design_review.rst keeps
the review findings with their covering runs, and doc/failures.md the design failures met.
