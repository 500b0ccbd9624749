# zanli-polyphase design failures

Each entry gives what failed, its cause and the fix, with the run that showed it. Runs are
schematic runs at tt unless a corner is named. Sections 1 to 4 hold the first cut, sections 5 to 9
the second, section 10 the repair of the boosted line level, and section 11 the accumulator's gain
at ff_hot.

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

## 5. Second cut: opamp and bias

| failure | cause | fix |
|---|---|---|
| vicm followed the process only weakly and sat at 0.64 V at ff_hot (bias_tran.sp) | the replica tail voltage was I R_T with I from a moderate-inversion beta multiplier, which rose 2.4 times from ss_cold to ff_hot | beta multiplier in weak inversion, R_T lowered; vicm is still 0.60 V at ff_hot (open) |
| The reference took 0.4 us to start at ss_cold | a 0.3/10 um start-up pull-up fought a static pull-down, and L = 3 um mirrors loaded the gate line with about 9 pF | start-up as a NOR of pd and a current sense, mirrors at L = 1 um |
| bias_ok rose before vbc and vbp had settled at ff_hot | the timer tracked the slowest line in the wrong direction over the corners | faster lines and a timer of 0.71 us (ff_hot) to 1.33 us (ss_cold), after the slowest line in each case |
| 10.9 uA powered-down supply at ff_hot | subthreshold leakage of the wide reference device and the vbp sink | series switches on pdb; 0.30 uA at ff_hot |
| Output common mode 0.66 to 0.71 V with the SC CMFB | the vbp diode did not carry the tail current, and the tail sat in triode | vbp from a half-opamp replica |
| CMFB lost the output common mode at ss_cold | the vocm refresh switch had its gate at 1.08 V with vocm near 0.64 V | vocm-side refresh switches of zp_ota on the boosted p1a (port ph1b); zp_ota_acc uses NMOS/PMOS pairs |
| SC CMFB of zp_ota_acc latched with its outputs near VDD | NMOS-only switches on VDD-level phases cannot pass an output above VDD - Vth | gate pairs on the vocm and output side |
| A0 over +/-0.2 V only 30.4 dB at ff_hot (ota_ac.sp) | the tail and input-drain levels are I R products that rise at ff_hot, so the cascode leaves saturation near 0.4 V | a tail replica on vbn met the open-loop rows but added about 1e-3 of stage error, so it was not kept (open) |
| vocm 0.636 to 0.669 V at ss and 0.542 to 0.560 V at ff over supply and temperature | two NMOS diodes on a divider move about 30 mV each with the process, and I R adds no process term | open: no combination of diode Vgs, I R and vdd held it within +/-20 mV |
| Accumulator opamp got 1.10 mA instead of about 2.1 mA at ss_cold, so acc_settling read 7.42 ns | the weak-inversion reference current falls with temperature | accumulator C_e raised from 12 to 24 units: 6.91 ns at ss_cold (one nominal sample) |

## 6. Second cut: summer and delay stages

| failure | cause | fix |
|---|---|---|
| P-CDS first order: predict closed the main capacitor onto the uncleared opamp input | design of the first cut | a predict copy on the main capacitor's top plate, its bottom plates reaching the opamp input through one p1a switch that opens with C_e |
| Stage gain error +0.7% in zp_adb | the predict top- and bottom-plate switches opened together on o1, so the top-plate charge reached the input after C_e was isolated | the p1a switch opens before o1 falls |
| Summer output 4%, then 17% low, its inputs drifting 20 mV a period | the summer's input top plates were shorted only p to n, so nothing held their common mode | top plates and C_F go to vocm in predict, correct and reset |
| Summer correct slot with tau near 6 ns, t1 still moving 1.6e-2 at the end of phi2 | C_e of 4 units against about 10 units of input gate (beta near 0.09), and 1.6 pF of CMFB capacitors on each output | summer C_e 16 units, refresh caps a quarter of the sense caps; t1 still moves 2.4e-3 in the last 4 ns (open) |
| Delay stages stuck at 5e-4 to 1.5e-3 at the tone | the residual is the product of the predict error 1/(A beta_p) and the correct error, with beta_p near 0.3 at half-size predict copies | predict copies equal to the main capacitors (632, then 644 units per side) |
| A clear of the opamp inputs in c0 raised the steady error to -1.2e-3 (bench-only lines) | the charge the previous predict leaves on the input is what makes the predict exact for a steady input | not kept |
| Stage errors looked half as large over 27 periods as over 37 | after the operating point the common mode takes more than 25 periods to reach vocm | delay_line.sp runs 37 periods and fits from period 16 |

## 7. Second cut: accumulator

| failure | cause | fix |
|---|---|---|
| A bench source tied to xacc.x1.cmfb by name did nothing | ngspice makes a new top-level node of a hierarchical name in an element line; only expressions reach inner nodes | benches start with p1 and p2 both high for 0.3 ns; the stability bench uses opamp copies with the CMFB node brought out |
| Correct slot bound by the opamp input capacitance (tau 1.06 ns at tt with a 400 um pair) | C_e/(C_e + C_in) near 0.15 | C_e raised to 24 units |
| Held output in the predict slots 1.8% above the corrected value, its common mode 27 mV lower | channel charge of the 30 um kc switch | open; the record reads the correct slots |
| compose read negative numbers as subtractions (acc_gain.sp) | ngspice parses "0 -0.0054" as one expression | negative values in parentheses |

## 8. Second cut: clock system

| failure | cause | fix |
|---|---|---|
| The Johnson counter advanced twice per clk period | masters opened one gate before the slaves closed | masters open on NOR(ck, ckn, ckr) |
| "Timestep too small" at RC-timed instants (ss_cold, ff 1.08 V, tt in the whole core) | the RC delay nodes crossed their NAND threshold inside one large step, so a cascade of edges switched within it; the kit's 55 mohm series resistor of cap_cmim on floating plates made it worse | delay capacitors as gate capacitors, series resistors on driven plates, 55 fF on clk, a 0.1 ns step ceiling in long runs; timing the instants by gate delays from ck is the lasting fix (open) |
| Line drain junction forward biased by 0.36 V at each fall | the bootstrap bottom plate fell faster than the loaded line | kick pull-down weakened; 0.27 V or less at every corner |
| Lines overshoot by 40 to 60 mV at each rise, 1.64 to 1.69 V at ff_hot and at ss, -20 C, 1.32 V | the kick reaches the bootstrap capacitor before the pass device has shared its charge | level lowered by 18 mV; overshoot open |
| Settled level 1.435 to 1.635 V over the corners | the vboost loop removes only about 60% of a supply step and its MOS diode reference moves about 40 mV with process and temperature | bandgap reference (section 10) |
| vboost droops 14 to 28 mV after a shared fall | the bootstrap capacitors recharge within about 2 ns while the vboost loop answers in about 15 ns | a 118 pF reservoir on vboost carries the recharge (section 10) |
| The clock system costs about 17 s of CPU per input period (clock.sp, reltol 1e-3) | 448 PSP devices at about 4.8 Newton iterations a point and 720 points a period | open: a generator of about 120 hand-drawn devices is the next step |
| PSP reported SOA excesses of 1.8 to 2.8 V in logic cells on a 1.2 V supply | the reports include rejected Newton iterates | the benches count reports after the initial transient solution and also give the stress from the saved waveforms |

## 9. Second cut: whole core

| failure | cause | fix |
|---|---|---|
| The whole-core transients stop with "timestep too small" (sfdr at 2.195 us at tt and 1.671 us at ss_cold, wakeup at 2.703 us at ss_cold) | the RC-timed instants of zp_clkgen, as in section 8; a 0.1 ns step ceiling avoids it but costs about twice the run time | open: instants timed by gate delays |
| Boosted lines reach only 1.30 V at tt in the core (wakeup, line_high_v) against 1.50 to 1.56 V in the clock bench | the clock bench feeds zp_vboost from a stand-in vbn diode at 2 uA/um, while zp_bias biases vbn at its own density, so vboost comes out lower in the core | section 10 |
| sfdr, sfdr_typical and passband_gain were given only as "no figure, the run stops", so the state of a core whose lines sat near vdd (1.06 to 1.15 V at tt and ss_cold, section 10) went unreported | the whole-core runs at reltol 1e-3 stopped with "timestep too small" before the record, and no run was carried to its record at a tighter tolerance | make tone runs the sfdr deck to its end at reltol 1e-4 with a 0.1 ns step ceiling; with the lines repaired (section 10) sfdr fails at ss_cold (45.8 dBc, 17.8125 MHz image), sfdr_typical at tt (49.6 dBc) and passband_gain at ss_cold (-0.259 dB) and ff_hot (-0.209 dB); open |
| The wakeup bench read 2.25 us at tt and 2.15 us at ff_hot, figures now withdrawn | its window ends 2.5 us after pd falls and took its last period as the settled value while the output common mode still moved; with the line level repaired it moves by +10.9 mV (tt), -51.6 mV (ss_cold) and +9.1 mV (ff_hot) over the last ten periods | settling.wake_time gives no figure unless the last eight periods lie within the tolerance, so wake-up reads as failing; the slow common mode is open |

## 10. Boosted line level

| failure | cause | fix |
|---|---|---|
| The stability rows were met with every switch gate on a 1.54 V source while the lines in the core stayed far lower | the bench set the level that the switches were sized for, not the level that the boosters give | the bench runs zp_lines from its zp_bias as zp_core does and gates every loop switch at the least line level; with the MOS-diode reference it read 1.133 V (tt), 1.064 V (ss_cold) and 1.259 V (ff_hot), pm_summer 49.6 deg (tt) and pm_delay 32.7 deg (tt) and 9.7 deg (ss_cold) (stability, block runner) |
| vboost near zero while the boosters run, lines at 1.13 to 1.15 V at tt (boost_level with the MOS-diode reference) | the reference diode's current came from a 10/0.5 um device on vbn sized for 2 uA/um, and zp_bias sets about half that density, so vref sat near 0.60 V instead of 0.78 V | vref from a bandgap of two pnpMPA devices; vbn only biases the amplifiers and the sink |
| The clock bench showed 1.50 to 1.56 V while the core did not | it fed zp_vboost from a stand-in vbn diode with an ideal 20 uA | clock.sp takes vbn and bias_ok from zp_bias |
| Estimated routes of 45 to 110 fF lowered the lines to 1.31 to 1.48 V at tt (stability transient) | each booster's bootstrap capacitor was sized for the switch gates alone | each booster's k counts its route at about 14 fF a unit |
| With the routes vboost sat 28 mV (tt) and 39 mV (ss_cold) below its set point while the lines ran, and 35 to 88 mV higher while they were idle than while they ran, so the first rises after bias_ok took the bootstrap nodes to 1.61 to 1.67 V (boost_level, tt, ff_hot and ff, 85 C, 1.08 V) | the amplifier's gain of about 20 and a balance current that followed vbn | mirror at 1/12 of a three times wider pass device, 67 kohm in series with 1.2 pF across the mirror; vboost moves 4.0 to 8.5 mV between idle and running lines over five corners (boost_level, with the sink of the next row) |
| The 1.2 pF wound up after pd fell, and vboost fell back from its overshoot at the slew of the 40 uA sink: not within 0.5% by 1.19 us at ss_cold and at ss, -20 C, 1.32 V (boost_level) | only the sink pulls vboost down | sink of 80 uA at tt; 1.01 us at ss_cold and 1.08 us at ss, -20 C, 1.32 V |
| e1, o1, e2a and o2a reached only 1.49 V in the core at ff_hot, 44 mV below the same boosters on source drives (wakeup at reltol 1e-3, ff_hot) | the larger boosters loaded zp_clkgen's decode gates (three-input NANDs) so that their inputs fell over about 1 ns, and MND drew charge from the line while the pass device opened | an input buffer of two inverters in zp_boost; the clock bench at tt then reads 1.527 to 1.536 V on every line |
| The whole-core wake-up bench stopped with "timestep too small" at 1.70 us (tt) and 2.09 us (ss_cold) at reltol 1e-3, at the bandgap's pnpMPA, and at 2.90 us at ss, -20 C, 1.32 V at node clk | the loose tolerance; the MOS-diode reference of the earlier cut had let the tt run finish | the wakeup bench runs at reltol 1e-4 with a 0.1 ns step ceiling, as the sfdr bench |

## 11. Accumulator gain at ff_hot

| failure | cause | fix |
|---|---|---|
| passband_gain missed at ff_hot after the line-level repair (-0.209 dB, sfdr deck by make tone), and no bench measured the accumulator alone at the tone on the lines of zp_lines | not a block fault of the line repair: the accumulator's opamp ran its output common mode 60 to 100 mV below its input common mode at ff_hot, so the lower half of the swing reached the cascode's triode edge and the tone was compressed (-0.099 dB at half the amplitude against -0.175 dB, a copy of acc_tone on hand-written 1.54 V line sources, not committed) | bench acc_tone and project row acc_tone_gain (+/- 0.1 dB); on the old zp_bias it reads -0.038 (tt), -0.014 (ss_cold) and -0.173 dB (ff_hot), so the row fails at ff_hot |
| vocm at 0.560 V at ff_hot and 0.652 V at ss_cold, 0.542 to 0.669 V over supply and temperature at the three process corners (bias_tran), against 0.60 V +/- 20 mV | two NMOS diodes on a PTAT current, divided by 0.84, follow the MOS threshold of the process corner | vocm from a PNP: 0.54 Vbe plus 2.0 kohm times a PTAT current of 4 I_ref; 0.582 (ss_cold), 0.599 (tt) and 0.611 V (ff_hot), 0.575 to 0.616 V over the 27 crossings (bias_tran); passband_gain -0.141 (tt), -0.231 (ss_cold) and -0.163 dB (ff_hot), sfdr 49.7, 45.9 and 50.0 dBc (sfdr deck by make tone) |
| In the accumulator run at ff_hot vocm swung between 0.506 and 0.544 V within a period, 20 to 50 mV under its operating point (the same copy of acc_tone); with vocm held at 0.560 V by a bench source the loss was -0.142 dB, and at 0.600 V -0.083 dB | a 13 kohm divider with 2 pF held vocm against the C_F resets and the CMFB refresh | the new divider is a 2.0 kohm source with about 6 pF; bias_tran's switched load moves it by 0.1 mV with 1.4 mV of ripple, against 2.4 mV and 5.4 mV before; the wakeup bench's output common mode now settles at tt (1.90 us) and ff_hot (1.75 us) and drifts -19.7 mV at ss_cold, against +10.9, +9.1 and -51.6 mV before (CI run) |
| The loss grew when the lines rose from about 1.26 to 1.54 V (-0.131 against -0.175 dB, the same copy of acc_tone at ff_hot) | the opamp's input common mode sits 35 to 45 mV above vicm in the correct slot, the charge of the switch edges, and higher lines lift it further, which narrows the same window (inferred from these runs, not separated further) | left as it is: with vocm at 0.60 V the loss is -0.077 dB at ff_hot (acc_tone) |
| A first sizing of the new reference (3.3 kohm from the emitter, 4 I_ref into it) let vocm fall to 0.47 V at ss_cold and 0.52 V at tt, -20 C (operating points of zp_bias alone, not committed) | the divider drew more current from the emitter than the mirror gave, so the PNP turned off | 9 I_ref into the emitter and 3.8 kohm, so the PNP keeps about 30 uA at ss_cold |
| acc_tone's operating point failed at every corner with the new reference (gmin and source stepping) | with pd low from the start every accumulator node behind an open switch floated at the operating point, while zp_lines held its lines low | the bench starts powered down and releases pd at 50 ns, as the core does |
| The settle bench's operating point failed at ss_cold with the new reference, and on the earlier zp_bias it had been found only by ngspice's transient fallback after gmin and source stepping failed | the nodes behind the open switches have no DC path | a 1 Gohm shunt on every node (.option rshunt); 6.70 to 7.05 ns over the 40 samples (signoff sim), against 6.59 to 7.06 ns in the earlier CI run |

