# zanli-polyphase design failures

Each entry gives what failed, its cause and the fix, with the run that showed it. Runs are
schematic runs at tt unless a corner is named.

## 1. Opamps

| failure | cause | fix |
|---|---|---|
| zp_ota gain stuck near 41 dB with L = 0.26 um input and cascode (ota_ac.sp) | sg13_lv intrinsic gain is only 7 to 12 at the 0.15 to 0.3 V that the 1.2 V stack leaves each device | input L 0.4, cascode L 0.5, PMOS load L 4; 45.9 dB at tt |
| Output common mode 40 to 50 mV off Vocm with the zp_bias levels | the vbp replica's tail copy ran at 0.58 V Vds against about 0.15 V in the opamp, and the half-tail CMFB absorbed the difference as an offset | PMOS replica widened 1.5 times, later a full half-circuit replica |
| A0 of 44.5 to 45.3 dB | the NMOS side dominated the output resistance (input gds at 0.14 V, cascode gm/gds of 15 at L 0.5) | cascode L 1 at lower density; 46.1 to 47.3 dB over the corners |
| P-CDS correct slot settled with tau near 5 ns, delay stages erred by 1 to 12% (delay_line.sp, acc_gain.sp) | in the correct slot the feedback reaches the opamp input only through C_e, and the L 0.4 input pair gave about 1 pF of input capacitance against C_e of 1 to 4 units | input pair cut to 3 um per k at L 0.13 (about 45 fF per side at k = 8), C_e raised to 4 to 8 units |
| With the short input pair zp_ota is at 40.3 dB at tt and 27.6 dB at ff_hot (ota_ac.sp) | L 0.13 input gain is 5 to 11, so gm1 (gm3 ro3 ro1 parallel ro_p) stays near 100; at ff_hot the I*R3 headroom follows the reference current and starves the cascode | open: the summer's 46 dB and the ff_hot window are not met |
| Opamp output common mode started near 1.0 V and crept to Vocm over 10 to 20 periods | the SC CMFB node has no DC path, and the refresh moves a small share of the sense-cap charge because the tail half's gate loads the node | refresh capacitors made equal to the sense capacitors; benches close a bench-only DC path at the operating point |
| Operating point of the opamp bench failed at ss_cold | the CMFB refresh capacitor nodes float when ph1 and ph2 are both low | benches hold ph1 high in .op and .ac, with a bench-only DC path on the CMFB node |
| Accumulator opamp step took 14.1 ns at ss_cold (ota_acc_step.sp) | input gate and L 4 load drain capacitance of the 8.25-unit opamp | open |

## 2. Switched-capacitor blocks

| failure | cause | fix |
|---|---|---|
| Summing nodes drifted to about 0.6 V with Vicm 0.5 V, input pair near triode | the nodes are held only by charge, and each predict slot copies the difference of output and input common mode onto them | output common mode brought to Vocm; the nodes then sit 15 to 70 mV below Vicm |
| Accumulator branch 0 read 8.7% low (acc_gain.sp) | branch 0 follows branch 2 of the previous period, so its correct slot carries the whole output step into the 1 pF pin, through the slow correct-slot loop | low-input-capacitance opamp; branch spread still 6.7e-3 (open) |
| Delay-stage errors of 1.2e-3 to 1.6e-3 remain (delay_line.sp) | P-CDS leaves about (C_e + C_in)/(C_s A) times the sample-to-sample change of the opamp error, with A near 100 | open: needs more gain or a smaller (C_e + C_in)/C_s |
| Smaller C_e made the delay stages worse (2 units: 1.0e-2) | the correct slot leaves (C_in + C_p)/C_e times the change of the opamp error between slots | C_e of 6 units in the delay blocks, 4 in the summer, 8 in the accumulator |
| Accumulator correct slot settles with tau 1.45 ns against about 1 ns needed (settle.sp) | kc reconnects the 1 pF pin holding the previous branch, so the slot starts about 30% off, and the loop through C_e has beta near 0.2 into 3.2 pF | open |
| vicm wandered from 0.82 to 0.37 V in the delay-line bench | vicm is a 25 uA diode and every bottom-plate and C_e switch returns charge to it | block benches buffer vicm and vocm; the core needs a low-impedance vicm and vocm (open) |
| Taps of 0.095 and 0.35 units fell below one legal cell | the smallest MIM cell (1.14 um side) is 0.056 units | such a remainder is merged with one unit into one cell slightly larger than the unit |

## 3. Bias

| failure | cause | fix |
|---|---|---|
| Tail headroom from the beta-multiplier I*R went the wrong way over the corners | the reference current spans 17 to 40 uA from ss_cold to ff_hot | Vicm from an input replica on a follower-held tail copy, so the tail runs near its Vdsat |
| Vocm moved +/- 45 mV with vdd | one diode could not offset the vdd share of the divider | two stacked wide diodes against vdd in a 40/33.3/42.4 kohm divider; 0.598 V at all three corners |
| Bias lines settle in 4 to 5 us after pd falls while bias_ok rises at 0.55 us (bias_tran.sp) | vbp and vbc drove about 300 pF and 150 pF of the first opamps' gates from 17 to 40 uA replica branches | smaller opamp gates since; settling not rerun (open) |
| The boosted level follows vicm (VDD + 0.8 vicm), and the short input pair lifts vicm to 0.82 V | the booster precharges its capacitor from vicm | open: the booster needs a reference of its own near 0.45 V |

## 4. Clock generator and boosters

| failure | cause | fix |
|---|---|---|
| Boost level too low when charged from the bootstrap capacitor alone | the capacitor must supply the whole line charge, about 24 times the load | the line is pre-driven to vdd, and the capacitor supplies only the last 0.4 V |
| Pass device saw 1.33 to 1.5 V drain-source at the kick or the fall | the node under it followed the bootstrap node too late or fell too early | the node is lifted to vdd - Vth one stage before the kick and falls with the capacitor's bottom plate |
| Non-overlap gap of -0.15 ns and advance of 0.05 ns (phases.sp) | one 0.4 ns delay cell on the rise was too short against the booster's own 0.4 ns fall | longer rise delay; 0.56 ns gap and 0.31 ns advance at tt |
| The first clock system took about an hour per microsecond of whole-core transient | 41 transistors per booster on 29 lines and one flip-flop per line in zp_clkgen (about 2,600 transistors), each a PSP model at every time step | zp_clkgen rebuilt with four flip-flops and lines decoded from delayed state copies (382 transistors), zp_boost cut to 15 transistors (tools/gen_clock.py) |
| Lines pulsed up to 1.02 V at the c5 to c0 edge in the lean generator | the parity flip-flop, more lightly loaded, switched about 60 ps before q0 | parity for the phi2 and branch-2 lines taken from a latch that changes in the clk-low half of c0 |
| Lean booster pre-drive stalled at ss_cold (line at 0.55 to 0.65 V before the kick) | the pre-drive PMOS had its gate on the bootstrap node, at the reference, so only vdd - 0.5 V of drive, about its threshold | the pre-drive gate is its own node, tied to the kick node during pre-drive and lifted with the bootstrap node above vdd |
| A line rose before another fell (lean booster) | the pre-drive opened as soon as the inverted input fell | a weak long-L pull-down delays the pre-drive by about 0.5 ns while the fall path stays fast; gap 0.44 ns, advance 0.27 ns at tt |
| The boost fell to 0.22 V (tt) and 0.14 V (ss_cold) in the clock bench | the 28 boosters draw 95 to 132 uA from their reference, which sagged through 1 kohm | open: a buffered boost reference of its own |
| Eight- and eleven-device boosters gave 0.24 and 0.10 V of boost | the pass device joined the bootstrap node to the line before the pre-drive had acted, and the kick came too early | a real delay between pre-drive and kick |
