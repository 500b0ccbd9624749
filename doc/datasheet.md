# zanli-polyphase datasheet

## 1. Function

zanli-polyphase interpolates a fully differential DAC signal from 20 to 60 MS/s with a
4th-order elliptic response (0.2 dB ripple, 66 dB stopband, 5 MHz edge at 60 MS/s). The prototype
is multiplied by D(zw)D(zw^2), w = exp(j2pi/3), so its denominator is a polynomial in z^-3 and the
recursion runs at the input rate. The state is halved to keep every signal node within Vocm +/-
0.2 V per side.

    w[n]   = x[n]/2 - a1 w[n-1] - a2 w[n-2] - a3 w[n-3] - a4 w[n-4]
    y_p[n] = b'_p0 x[n] + sum(k = 1..4) b'_pk w[n-k],      y[3n + p] = y_p[n]

The quantised capacitor set has a design gain of -0.006 dB at 2.1875 MHz, a least image-band
attenuation (15 to 25 MHz) of 66.15 dB and a 17.8125 MHz image of -66.15 dB. These figures and the
count of 644 unit cells per side are printed by model/coeffs.py.

## 2. Ports

The macro's pins are listed below. The core (zp_core) has the extra pins dl_rst (input) and bias_ok
(output) that the sequencer zp_seq uses.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| inp, inn | input | DAC output, common mode 0.60 V +/- 0.05 V, 0.6 Vpp differential, held for one 50 ns period |
| outp, outn | output | common mode 0.60 V, valid in c1, c3 and c5 and held on its 1 pF load in between, pulled to vss in power-down |
| clk | input | 120 MHz CMOS clock, rising edges only |
| pd | input | power-down when high, asynchronous |
| dac_clk | output | 20 MHz, the DAC updates on its rising edge, 50 fF load |
| valid | output | high once the output is valid after wake-up (zp_seq, not built yet) |

## 3. Clocking

One input period of 50 ns holds six clk periods c0 to c5, and the period parity alternates between
even and odd periods. zp_clkgen holds a self-correcting 3-bit Johnson counter, a slot parity and a
period parity in five master latches. Each bit is copied into slave latches that open at three
shared instants after every clk rising edge: advanced lines fall, then the other lines fall, then
lines rise. Each line is one NAND of a fall bit and a rise bit, so no line has a delay chain of its
own. The schedule is shown below (doc/timing.png, drawn by tools/plot_timing.py).

![timing](timing.png)

Every delay stage samples its input through phi2 of period n, set A in even periods and set B in odd
ones, and all of them close at the end of c5. In period n+1 the set drives its predict capacitor's
value in phi1, while P-CDS stores the opamp's input error on C_e, and the main capacitor's corrected
value in phi2. The accumulator predicts branch p in slot 2p and corrects it in slot 2p+1 of period
n+1; branch 2 has two banks that alternate by period. The kc switch connects the accumulator to
outp/outn only in the correct slots, so the pins hold the last corrected value through each predict
slot. dac_clk rises at the start of c1, 16 ns before phi2 opens.

## 4. Blocks

The leaf cells are listed below with their currents at typical.

| cell | function | current |
|---|---|---|
| zp_ota | telescopic NMOS input and cascode, PMOS load, split tail with SC CMFB; k counts 125 uA | summer k = 16, delay stages k = 8, 4, 4 |
| zp_ota_acc | the accumulator's opamp, same topology, CMFB switches as NMOS/PMOS pairs | 2.5 mA |
| zp_sumdelay | summer/delay with same-sample correction, x and a1..a4 in two sets, predict copies, C_e 16 units | 2.0 mA |
| zp_adb | P-CDS delay with two flip-around sets and their predict copies, C_e 6 units | 1.0 mA (t2), 0.5 mA (t3, t4) |
| zp_acc | accumulator, b' array in three branches (two banks for branch 2), P-CDS with its own capacitors, C_e 24 units, output hold | with zp_ota_acc |
| zp_bias | weak-inversion beta multiplier, start-up, pd, Vocm from a PNP and a PTAT current, replica Vicm, bias_ok timer | 0.68 mA |
| zp_vboost | supply of the boosters: a bandgap of two pnpMPA devices sets vref, and a regulator holds (vdd + vboost)/2.5 at vref on a 118 pF reservoir | with the boosters' charge |
| zp_clkgen | divider, parities and slave latches on three shared instants (324 transistors) | |
| zp_boost | one line from its bootstrap capacitor, held at vboost while the line is low, behind a two-inverter input buffer (10 transistors); k counts the line's switch gates and its route | 18 instances |

Every switch in a settling path is an NMOS on a boosted line. The clock system (zp_clkgen, 18 boosters
and zp_vboost) has 529 transistors and two pnpMPA devices.
Switches that sit near a rail, the CMFB switches on the tail bias and the dl_rst switches, are plain
or CMOS devices on VDD-level lines. The kit's safe operating area (1.6 V on each terminal pair) is
the stress limit.

zp_core places zp_vboost and the 18 boosters in one subcircuit, zp_lines, with an estimated route on
each line: 0.18 fF/um of Metal3 over about 450 um for the summer and delay-stage lines, 600 um for
the lines shared with the accumulator and 250 um for the accumulator's own lines (80, 110 and 45 fF).
The regulator holds vdd + vboost at 2.5 vref, and vref comes from a bandgap, so the line level does
not follow the supply, the process or vbn. The table below gives the least and greatest level that
any line holds while high, from 1 ns after its rise to 0.3 ns before its fall (schematic runs,
reltol 1e-4).

| run | tt | ss_cold | ff_hot | ss, -20 C, 1.32 V | ff, 85 C, 1.08 V |
|---|---|---|---|---|---|
| zp_lines on source drives (stability) | 1.527 to 1.540 V | 1.510 to 1.545 V | 1.531 to 1.548 V | | |
| zp_lines on source drives after a pd release (boost_level) | 1.527 to 1.541 V | 1.509 to 1.545 V | 1.531 to 1.548 V | 1.512 to 1.531 V | 1.537 to 1.550 V |
| zp_clkgen and zp_lines (clock) | 1.527 to 1.536 V | 1.507 to 1.546 V | 1.531 to 1.548 V | | |
| whole core, last ten periods (wakeup) | 1.518 to 1.536 V | 1.514 to 1.545 V | 1.519 to 1.548 V | 1.508 to 1.529 V | |

zp_bias makes vocm as 0.54 Vbe of a unit PNP plus 2.0 kohm times a PTAT current of four times the
reference current, so it does not follow the MOS process corner, and it drives the switched
capacitors that reset to it from a 2.0 kohm source with about 6 pF. The table below gives vocm at
each process corner, from operating points over 1.08, 1.2 and 1.32 V and -20, 27 and 85 C with the
corner's passives, and the shift and ripple under bias_tran's switched load (bias_tran, schematic).

| process | tt | ss, wcs | ff, bcs |
|---|---|---|---|
| vocm at the corner of the rows | 0.599 V | 0.582 V | 0.611 V |
| vocm over supply and temperature | 0.584 to 0.610 V | 0.575 to 0.601 V | 0.592 to 0.616 V |
| shift and ripple under the switched load | -0.06 mV, 1.35 mV | -0.10 mV, 1.33 mV | -0.02 mV, 1.38 mV |

## 5. Power-down and wake-up

While pd is high every current is off, clk is gated at its first gate, the lines are low and the
outputs are pulled to vss. zp_clkgen stays in reset until zp_bias raises bias_ok. After pd falls
dl_rst holds every stage capacitor at common mode through CMOS switches with full drive, and zp_seq
is to raise valid 24 periods after dl_rst falls. Until zp_seq exists, the benches release dl_rst
1.5 us after pd falls, and the SFDR record starts 24 periods later.

## 6. Verification

The benches and the rows they serve are listed below. Inputs come through 250 ohm per side with
0.5 ns edges and clk through 50 ohm with 50 ps edges.

| bench | rows | what runs |
|---|---|---|
| sfdr | sfdr, sfdr_typical, passband_gain | whole core for 6.05 us: pd falls at 50 ns, dl_rst at 1.55 us, a 64-period record from 2.75 us, and the line levels over the record |
| settle | acc_settling | zp_acc on hand-written line sources, one 0.5 V differential step, 40 mismatch samples at ss_cold |
| wakeup | wakeup, idd_running, idd_powered_down, soa_reports, soa_reports_high_supply | whole core, zero input, 0.5 us powered down, then 2.5 us; the output common mode and the boosted line levels over the last ten periods |
| acc_tone | acc_tone_gain | zp_acc with its own zp_bias and the lines of zp_lines, the taps held at the tone as zp_core presents them; the gain at 2.1875 MHz of 24 periods of output against the b' sums of the held inputs |
| stability | pm_summer, pm_delay, pm_accumulator, pm_common_mode, line_level_min, line_level_max | a 1 us transient of zp_lines on its gate loads, then the Tian loop gain of every opamp in its predict and correct networks, and of each CMFB loop, with every switch gate at the least line level |
| startup | bias_startup, vboost_startup | zp_bias with its opamp and vboost loads, and zp_vboost's bandgap, from a dead supply, pd low, 10 us ramp |

The SFDR record is read two ways, and the worse one counts: each output sample 0.2 ns before the
line kc ends its correct slot, and each as the mean of the pin waveform over its whole 16.7 ns slot,
so an error in the predict slots is not hidden. A 192-point FFT of each record gives the tone at
bin 7, the images at bins 57 and 71, and every other spur up to 30 MHz; bin 0 belongs to the offset
row. The gain is taken from the point record.
