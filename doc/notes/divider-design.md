# Feedback divider

The feedback divider divides the ring clock by N = 16 + 8 p3 + 4 p2 + 2 p1 + p0, so N runs from 16 to 31, and gives the PFD one rising edge on fb every N input cycles. It is a chain of four 2/3 cells of the Vaucher type. Cells 0 to 2 are CML on npn13G2 (cml_div23) and cell 3 is built of kit standard cells (div23_cmos). A CML to CMOS converter (cml_to_cmos) clocks cell 3 from the output of cell 2, and a CMOS to CML converter (cmos_to_cml) returns the modout of cell 3 to the modin of cell 2. The modin of cell 3 is tied to vdd. The hand-written level above (circuits/divider.spice) connects these leaves and holds no devices.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vcc | supply | 2.5 V | CML cells and converters |
| vdd | supply | 1.2 V | cell 3, converters, enable gates |
| gnd | supply | 0 V | |
| vbn | input | from the bias cell | gate of the hv tail units |
| inp, inn | input | CML at collector level | ring clock from the divider buffer |
| p0 to p3 | input | CMOS, static | modulus bits, p0 is the LSB |
| force2 | input | CMOS, static | high holds cells 0 to 2 at divide by 2 |
| fb | output | CMOS | feedback clock for the PFD, rising edge active |
| f8 | output | CMOS | clock of cell 3, the input divided by 8 while force2 is high |

## Operation

Each cell divides its clock by 2. Once per division cycle of the cells that follow it, a cell sees modin high for one of its output periods. If its p bit is high it then swallows one clock period and divides by 3 once, and in either case it asserts modout for one period of its own clock. Because cell 3 has modin tied high, every output period of cell 3 is one division cycle of the whole chain, N input cycles long.

The feedback clock fb is the output of cell 3, the Q of its prescaler flip-flop. Its rising edge follows a rising edge of f8, which follows a rising edge of each CML cell output in turn, so the edge is retimed at every stage and comes straight from a flip-flop. Only the rising edge is used. fb is high for one clock period of cell 3, which gives a duty cycle of about 49% at N = 16, 40% at N = 20 and 26% at N = 31.

With force2 high, cells 0 to 2 divide by 2 whatever their p bits, so f8 is the input divided by 8 for the calibration counter. Cell 3 still follows p3, so fb runs at f8/2 or f8/3 during calibration.

## 2/3 cell (cml_div23)

The cell holds four CML latches on one clock. Each latch has a data stage, a cross-coupled hold pair, a clock pair and a tail of two hv units (200 uA), with 1.48 kOhm rppd loads (1 um by 5.6 um) for a 300 mV swing. The clock enters through one npn13G2 follower a side at 200 uA. The data and hold pairs are driven from collector levels, so the clock pair is the only one below a follower, and the tail node sits two Vbe below vcc.

| latch | transparent while | data | output nets |
|---|---|---|---|
| next | clk low | not (out or swallow) | nextp, nextn |
| out | clk high | next | outp, outn |
| modout | clk low | out and modin | modoutp, modoutn |
| swallow | clk high | modout and enable | swallowp, swallown |

The logic of the next, modout and swallow latches is made in their data stage. Two transistors on one collector compare single-ended inputs against a reference transistor at ref, which sits 150 mV below vcc (100 uA in a load equal to the latch loads, decoupled to vcc by a 5 um cap_cmim). The modout latch reads only modinn and outn, so modinp is not used inside the cell.

The enable is p and not force2, formed by a kit nor2b_1. While enable is high an lv switch turns on a 100 uA unit into a 3.45 kOhm load, which holds enable_n 350 mV below vcc. While enable is low, enable_n sits at vcc and the swallow latch captures low on every transparent phase. No node leaves its normal swing in either state.

| node | 2.375 V, -40 C | slow corner | fast corner |
|---|---|---|---|
| collector high, low | vcc, vcc - 0.3 V | vcc, vcc - 0.3 V | vcc, vcc - 0.3 V |
| clock pair base, high | about 1.43 V | about 1.72 V | about 1.68 V |
| tail node | about 0.45 V | about 1.05 V | about 0.7 V |

A cell draws 0.8 mA in its latches, 0.4 mA in its clock followers, 0.1 mA for ref and 0.1 mA for enable_n while enabled. The clock input of each cell is the base of one follower a side.

The clock follower and the upper pairs carry the same current, so a clock transistor that is on has its base level with its collector. When ref wins a data stage, that collector sits 150 mV lower, and the clock transistor sees up to 0.19 V of forward Vbc (divider bench at typ). The bench figures below include this. It is not the cause of the whole-loop abort (divider-timestep-abort.md).

## CML to CMOS converter (cml_to_cmos)

The CML output of cell 2 sits between vcc and vcc - 0.3 V, and a dc level shift into the vdd domain by emitter followers would move by about 0.3 V a Vbe over temperature. The converter is therefore ac coupled. A 13 um cap_cmim couples inp to the gate of an lv inverter (3u/7.5u at minimum length), which is biased at its own trip point by a replica inverter of the same size through a 40 kOhm rppd. The time constant is about 10 ns. A kit inv_4 drives f8, cell 3 and the calibration counter. The converter uses neither vcc nor vbn, and inn carries only its wire estimate.

Note that the coupled gate settles at the mean of the input waveform, not at its crossing. The edges of f8 therefore move by a few tens of picoseconds when the duty cycle of cell 2 changes with N or force2, and they settle with the 10 ns time constant. The divided ratio is not affected, and in lock the pattern repeats every reference cycle.

Two lv nMOS diodes between the gate and the replica limit the gate node while the supplies come up. With a 5 ns supply ramp the node still reaches 1.42 V for about 1 ns at the slow corner, because the coupling capacitor lifts it with vcc, and f8 is valid within 30 ns of the ramp. With supply ramps of microseconds the node stays at the trip point.

## CMOS to CML converter (cmos_to_cml)

Two tail units of 200 uA feed 1.48 kOhm loads, each switched at its source by an lv nMOS (10 um) from in and from its complement (kit inv_1). The outputs have the levels of a latch output, and the switches see only the unit's source node.

## Cell 3 (div23_cmos)

| instance | kit cell | function |
|---|---|---|
| x1 | dfrbp_1 | prescaler flip-flop, Q is out, RESET_B tied to vdd |
| x2 | a21oi_1 | next state, not (out or (swallow and p)) |
| x3 | dllrq_1 | modout latch, transparent while clk is low, RESET_B is modin |
| x4 | dlhq_1 | swallow latch, transparent while clk is high |

The modout latch takes modin on its reset, so a low modin clears modout at once. With modin tied high in the chain this is the plain latch.

## Timing

A cell samples modin, which is modout of the next cell, at the rising clock edge on which its own output falls. That falling output is the next cell's clock, and the next cell's modout changes only after it has passed the clock followers and the modout latch, so the hold margin is about two latch delays. The new value then stands for a full clock period of the next cell before the following sample. Between cell 2 and cell 3 the returned modout arrives after the converter delay, a kit latch and the cmos_to_cml delay, about 0.5 ns at the slow corner. It must settle before cell 2 looks at modin again, 1.5 clock periods of cell 2 later, which is 6 input periods or 1.7 ns at 3.5 GHz.

The fb edge follows the input edge that launched it by the delays of the three CML cells, the converter and the flip-flop of cell 3 (fb_delay_ps below). The divider adds this latency to the loop.

## Interface

| item | value |
|---|---|
| clock input | CML at collector level, high at vcc, 300 mV single-ended swing, common mode vcc - 0.15 V, one follower base a side |
| clock at the operating point | must not be balanced, see divider-balanced-clock.md |
| vbn load | gates of 46 tail units |
| fb load in the bench | two inv_1 inputs, a PFD flop clock and the PFD's matching inverter |
| f8 load in the bench | eight inv_1 inputs, more than the counter's three clock pins |
| p0 to p3, force2 | static, one kit gate input each |

## Operating range

Calibration can visit code 0 and holds vctrl at the window edge on the target's side for its last count, so the divider must count at code 0's frequency at the top of the control window. The ring bench on commit 7b44109 gives 5.17, 3.94 and 6.60 GHz there at typ, slow and fast. The divider is judged 5% above these, at 5.43, 4.14 and 6.93 GHz, to leave room for the ring's rework. The CML cells see that frequency, and the converter, cell 3 and the counter see an eighth of it with force2 high.

## Results

Figures from `signoff sim signoff/blequa.toml divider --corner X` on commit 43d7506, schematic with estimated wire loads.

| figure | typ | slow | fast | row |
|---|---|---|---|---|
| input frequency (GHz) | 5.43 | 4.14 | 6.93 | |
| count_errors, of 9 periods | 0 | 0 | 0 | divider_count, at most 0 |
| div_ratio_n16 | 16.083 | 16.069 | 16.056 | |
| div_ratio_n20 | 20.007 | 20.005 | 20.003 | |
| div_ratio_n31 | 30.996 | 30.999 | 30.998 | |
| div_ratio_force2 | 8.011 | 8.013 | 8.015 | |
| edge_drift_periods | 0.096 | 0.077 | 0.060 | |
| fb_delay_ps, input edge to fb | 568 | 747 | 434 | |
| c2c_delay_ps, worst edge | 228 | 291 | 192 | |
| icc_ma | 4.44 | 4.41 | 4.50 | |
| idd_ma | 0.23 | 0.15 | 0.38 | |
| power_mw | 11.39 | 10.65 | 12.28 | |
| vce_max_v | 1.169 | 1.132 | 1.235 | divider_vce, at most 1.6 |
| lv_vmax_v | 1.215 | 1.156 | 1.273 | divider_lv_voltage, at most 1.32 |
| cpu_s | 167 | 146 | 205 | |

The divider takes 11.4 mW at typ against the 19 mW that the power budget gives the CML cells and converters, so no current was added for the higher input frequency. The ratios are the mean of the counted periods over the input period. They stay within 0.6% of N, and the counts are exact, because the converter's coupling still moves the f8 edges by a few picoseconds after each change of the modulus code.

The highest input frequency at which each part divides correctly was found outside CI with development decks that are not kept, on the circuits of commit 7b44109 at each corner.

| part | typ | slow | fast |
|---|---|---|---|
| CML 2/3 cell behind the divider buffer, dividing by 3 (input, GHz) | 14, wrong at 15 | 10, wrong at 11 | 18, the highest tried |
| the same, dividing by 2 (input, GHz) | 16, the highest tried | 12, no output at 14 | 18, the highest tried |

The cell deck held modin active and loaded the cell with the next cell's clock input. Cells 1 and 2 are the same cell clocked from a latch output instead of the buffer. Every part has at least twice the margin that the top frequency needs.

At the crossing of the slow corner with -40 C, run once outside CI at 3.5 GHz on an earlier bench, the chain divides correctly but the converter delay is 365 ps (divider-cold-crossing.md). The crossings were not run at the new input frequencies.

## Bench

benches/divider.sp emulates ring stage 1: two 150 mV sines behind rppd resistors the size of the ring's loads (2 um by 4.4 um, about 600 Ohm) with 20 fF, into npn13G2 followers on three tail units a side. The real divider buffer drives the divider from them, so the divider sees a buffer output with a real source impedance and real edges. p0 to p3 and force2 come through 1 kOhm. The bias is a stand-in of four diode-connected tail units at 400 uA with vcas from a source, because the bias cell loaded by the divider buffer has no dc operating point at the fast corner (divider-bias-op.md).

One transient at the corner's top frequency settles for 25 ns, then runs N = 16 for 72 input periods, N = 20 for 90, N = 31 for 139.5 and force2 with the N = 31 code for 56. The largest step is a twenty-fifth of the input period and at most 8 ps (divider-timestep-abort.md). The deck writes the differential input, fb and f8 and the window of each segment, and benches/divider_post.py takes the last two fb periods that fit in each N segment and three f8 periods in force2. Each period's length over the mean input period, rounded, must be N or 8, and count_errors counts those that are not.

icc_ma and idd_ma are the divider's own supply currents over two fb periods at N = 31. c2c_delay_ps is the larger of the rising and falling converter delays at N = 31 and in force2. fb_delay_ps walks back from an fb edge at N = 20 through f8 and the three cell outputs to the launching input edge. vce_max_v covers every npn13G2 of the three CML cells over the run. lv_vmax_v is the largest voltage across two terminals of the lv devices from 25 ns on, because the 5 ns supply ramp lifts the converter's coupling node above the rating for about 1 ns (divider-startup-kick.md). Every measure of the deck starts from a marker, a failed measure prints an error and suppresses the figures, and the post script fails without a figure on a missing or garbled file or a window with too few edges.
