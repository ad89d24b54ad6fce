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

## Results

Figures from benches/divider.sp on the schematic, with the divider buffer as driver and the stand-in bias (a diode-connected unit at 100 uA, vcas from a source). The supplies ramp from zero in 5 ns and every measure is taken after 50 ns. Each corner was run once at 3.1 GHz and once at the ring's top frequency for the corner, and the table gives both values where they differ. The duty cycles are those at 3.1 GHz.

| figure | typ | slow | fast |
|---|---|---|---|
| input frequency (GHz) | 3.1 / 4.2 | 3.1 / 3.5 | 3.1 / 5.0 |
| div_ratio_n16 | 16.004 / 16.004 | 16.007 / 16.006 | 16.001 / 16.001 |
| div_ratio_n20 | 19.986 / 19.981 | 19.985 / 19.983 | 19.989 / 19.970 |
| div_ratio_n31 | 30.996 / 30.992 | 30.990 / 30.993 | 30.997 / 30.992 |
| div_ratio_force2 | 8.011 / 8.006 | 8.011 / 8.012 | 8.012 / 8.006 |
| fb duty at N = 16, 20, 31 (%) | 49.4, 39.6, 25.6 | 49.3, 39.5, 25.5 | 49.7, 39.8, 25.7 |
| fb_delay_ps, input edge to fb | 588 / 593 | 774 / 776 | 445 / 459 |
| c2c_delay_ps, worst edge | 219 / 221 | 266 / 273 | 175 / 178 |
| icc_ma | 4.44 / 4.43 | 4.40 / 4.39 | 4.49 / 4.48 |
| idd_ma | 0.18 / 0.20 | 0.13 / 0.14 | 0.29 / 0.34 |
| vce_max_v | 1.18 | 1.13 | 1.21 |

At the crossing of the slow corner with -40 C, run once outside CI, the chain divides correctly but the converter delay is 365 ps (divider-cold-crossing.md).

The ratios are the fb period, or four f8 periods, divided by the input period. They differ from N by up to 0.1% because the converter's coupling is still settling after each change of the modulus code. The largest Vce covers every npn13G2 of the three CML cells over the whole run.

## Bench

The ring output is emulated by two npn13G2 followers on tail units whose bases carry a 300 mV sine, and the real divider buffer drives the divider from them. p0 to p3 and force2 come through 1 kOhm from PWL sources. One transient per frequency steps the modulus code from N = 16 to 20 and 31 and then sets force2, with three fb periods in each segment. icc_ma and idd_ma are the divider's own supply currents over one fb period at N = 31. c2c_delay_ps is the larger of the rising and falling converter delays at N = 31 and in force2. fb_delay_ps walks back from an fb edge at N = 20 through f8 and the three cell outputs to the launching input edge. Every measure starts from a marker, and a failed measure prints an error and suppresses the figures.

The bias cell is not used because, loaded by the divider buffer, it has no dc operating point at the fast corner (see divider-bias-op.md). A run of both frequencies takes 7 to 12 minutes a corner on one core.
