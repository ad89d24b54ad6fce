# Ring oscillator

The ring (circuits/ring.sch) is four differential ECL stages of npn13G2 in a loop, closed through one crossed pair for the inversion. Each stage is a cascoded pair with rppd loads and two emitter followers, whose outputs are the phases ph0 to ph3. Stage 0 gives I and stage 2 gives Q, two stage delays apart, which is 90 degrees in a four-stage ring. Every collector node carries a 5-bit binary bank of cap_cmim switched to gnd and, beside each bank bit, a switched varactor slice of the same weight. A fixed slice on every collector gives the tuning at code 0. The whole oscillator is this one cell, so that it can be drawn as one layout.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vcc | supply | 2.5 V | stages and followers |
| vdd | supply | 1.2 V | slice level ladder and followers, about 60 uA |
| gnd | supply | 0 V | |
| vbt | input | about 0.92 V at 27 C | gate of the hv tail units, PTAT, from the bias cell |
| vcas | input | about vcc - 0.2 V | cascode bases, from the bias cell |
| vctrl | input | 0.3 to 0.9 V | varactor gates, a higher vctrl gives a lower frequency |
| b0 to b4 | input | CMOS, b4 is the MSB | band code, with every bank capacitor and slice off and the fastest band at code 0 |
| ph0p/n to ph3p/n | output | high about vcc - 0.87 V, 0.13 to 0.27 V single-ended swing | follower outputs of stages 0 to 3, ph0 is I and ph2 is Q |

## Stage

| device | size | bias | reason |
|---|---|---|---|
| pair | npn13G2 Nx=1 | tail of eight hv units at vbt, 0.73 mA at 27 C | PTAT, so that the swing stays a fixed number of thermal voltages |
| cascode | npn13G2 Nx=1 | base at vcas | keeps the pair far below 1.6 V Vce |
| load | rppd 2 um x 2.75 um | | 0.3 V of DC drop at 27 C, PTAT with the tail |
| follower | npn13G2 Nx=1 | four hv units at vbt, 0.39 mA at 27 C | PTAT, so that its output resistance (VT/I) stays constant |

A pair driven through a follower sees two Vbe across its off device, which exceeds the npn13G2 rating at 27 C and below. The cascode holds the pair collectors at vcas - Vbe. Stage k takes its inputs from stage k - 1, and stage 0 takes ph3n on its positive input. The phases follow their inputs, so phkp is high when the stage's positive input is high.

The tails and followers are copies of the bias cell's diode-connected unit at vbt, which carries 12 PTAT units of the reference (about 91 uA at 27 C, 70 uA at -40 C and 120 uA at 125 C, ratio 1.70 against 1.71 for absolute temperature). With a constant current the stages slowed by 13 to 21% from -40 C to 125 C (ring-temperature-drift.md), because the pair needs a fixed number of thermal voltages to switch and the follower's output resistance grows with temperature. A PTAT current keeps both ratios constant.

## Band bank

Each of the eight collector nodes has its own bank. Bit k is 2^k parallel cap_cmim units of 2.4 um x 2.4 um in series with 2^k parallel sg13_lv_nmos switch units (w = 0.6 um, l = 0.13 um, ng = 2) to gnd, with the gate at bk. Capacitor and switch scale by the same multiplier, so that the on resistance times capacitance and the off-state share are equal for every bit (ring-bank-carry.md).

## Varactor slices

The fine tune uses sg13_lv_nmos with rfmode=1 (l = 0.5 um, ng = 1) as inversion-mode varactors with the gate on vctrl and source and drain tied together. That channel node is coupled to the collector through a cap_cmim of 3.2 um x 3.2 um and takes its DC level through an rppd of 0.5 um x 40 um from one of four level nodes. A higher vctrl inverts the channel, so the capacitance rises and the frequency falls.

Bit k of every collector has a slice of 2^k varactor units, 2^k coupling units and 2^k feed resistors, connected on the ring side by 2^k lv switch units (w = 0.3 um, l = 0.13 um, ng = 1) driven by bk. An open slice keeps its channel at its level, so vctrl sees the same capacitance at every code, and the ring sees only the open switch through the coupling cap_cmim. The tuning capacitance then grows with the code in step with the bank, which keeps the fractional span nearly equal at every code. This is the switched varactor bank of "A Design of Multi-Band VCO with Low VCO Gain Variation" (section III). The cap side of every slice has its own single rppd to the level, because an open slice otherwise leaves that node floating and the transient cannot start. A fixed slice (11 to 17 units, no switch) on every collector gives code 0 its span.

The four levels stagger the C-V centres over the window, the multi-bias varactor of the same paper. Each collector takes one level, and stages k and k+2 carry the same pair of levels with the sides swapped, so that the two halves of the ring, and with them I and Q, see the same capacitance at every vctrl.

| level | collectors | varactor width | fixed slice units | level at 27 C, typical, operating point (ring running) | tap at 1.2 V vdd |
|---|---|---|---|---|---|
| lev1 | c0p, c2n | 0.30 um | 17 | 0.02 V (0.08 V running) | 0.26 V |
| lev2 | c1p, c3n | 0.17 um | 15 | 0.14 V (0.18 V) | 0.49 V |
| lev3 | c0n, c2p | 0.17 um | 11 | 0.30 V (0.32 V) | 0.73 V |
| lev4 | c1n, c3p | 0.32 um | 11 | 0.48 V (0.49 V) | 0.99 V |

Each level is the source of an lv nMOS follower (w = 3 um, l = 1 um, about 12 uA into a 20 kOhm rppd) whose gate sits on a tap of a 150 kOhm rppd ladder from vdd. The follower's Vgs falls with temperature, so the levels rise by 0.06 mV/K (lev4) to 0.27 mV/K (lev1) at typical, which sets how far the C-V centres move over temperature (ring-temperature-drift.md). The follower also tracks the varactor threshold over process. Each tap is decoupled by a 6 um x 6 um cap_cmim and each level by a 30 um x 30 um cap_cmim, which takes up the charge that a vctrl step pushes through the varactors.

## Wire loads

The floorplan guess is a row of four stage tiles, with the bank and slices of each collector beside its load and the buffers next to the followers. The estimates are plain capacitors named for their nets, Cwire_cKp and Cwire_cKn of 6 fF on every collector and Cwire_phKp and Cwire_phKn of 8 fF on every follower output. They are removed once the ring is drawn and extracted.

## Testbench

benches/ring.sp runs the ring with the bias cell and with the four buffers of the loop on its phases (phase_buffer on ph0 and ph2 with 20 fF a side, divider_buffer on ph1 and ph3 with the divider clock input size). The code bits come through kit inverters and vctrl from a source. Each of the 32 codes is one transient in which vctrl steps through 0.3, 0.4, 0.6, 0.8 and 0.9 V, with quarter-period ramps. In units of the period at 0.3 V, the first segment is 3.4 units long and every later one a ramp of 0.25 units and a flat part of 2.5. A point is counted on the rising and falling crossings of all four phases after the first 2.0 units of the first segment or 1.0 unit of a later flat part. Trap takes at most a 40th of the period a step (ring-bench-cpu.md). The period of each code comes from the code before, so the same deck serves every corner.

Codes 4, 14 and 27 are run again at -40 C and 125 C, each with vcc at 2.375 V and 2.625 V, with vctrl at 0.3, 0.6 and 0.9 V. benches/ring_post.py reads the waveforms, prints the figures and writes bands.csv (code, the five frequencies and the span). Every figure is from the schematic with estimated wire loads.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | lowest frequency of the slowest band and highest of the fastest band over the window |
| f_code00_ghz, f_code31_ghz | end bands at 0.6 V |
| overlap_min_pct | least overlap of adjacent bands, as a share of the narrower span |
| span_steps_min | least ratio of the narrower span of two adjacent bands to their step at 0.6 V |
| span_min_pct, span_max_pct | extreme span of a band over the window, as a share of its frequency at 0.6 V |
| alpha, law_misfit_codes | straight fit of 1/f at 0.6 V to code, 1/f = k (alpha + code), and its worst misfit |
| kvco_cNN_v0p35_mhz_v, _v0p60_, _v0p85_ | gain of code NN, the slopes over 0.3 to 0.4 V, 0.4 to 0.8 V and 0.8 to 0.9 V |
| kvco_sign | sign of the gain, the same at every code or the bench fails |
| kvco_edge_ratio_min, kvco_edge_ratio_max | extreme ratio of the 0.35 V and 0.85 V gains to the 0.6 V gain over all codes |
| vctrl_cap_cNN_ff, vctrl_cap_ff | charge drawn by the 0.4 V to 0.6 V step of vctrl at codes 0, 15 and 31, per volt, each end averaged over a whole cycle; vctrl_cap_ff is code 15 |
| vce_max_v | largest Vce of any npn13G2 of the ring over the transients of codes 0 and 31 |
| lv_vmax_v | largest voltage between two terminals of a bank switch, slice switch, varactor or level follower, same transients |
| icc_ma | ring current from vcc |
| drift_cNN_pct | change of code NN at 0.6 V from -40 C to 125 C, each the mean of the two vcc runs |
| drift_max_pct | largest spread of one code at one vctrl over the four temperature and vcc runs, as a share of the lowest |
| hold_margin_cNN_mhz, hold_margin_min_mhz | least margin of the hold check below, at the measured codes and over every code that the range needs |
| hold_codes_first, hold_codes_last, hold_worst_code | the codes whose band reaches into 1.6 to 3.1 GHz at the corner, and the worst of them |

The hold check takes a band left at 0.6 V at one temperature extreme, with the target up to half a step plus 25 MHz away on either side, and asks whether the band reaches the target within 0.3 to 0.9 V at the other extreme. Both directions and every pairing of the two vcc values count. Codes 4, 14 and 27 use their own runs. Every other code takes its band at the corner and the relative change of the neighbouring measured codes at each vctrl point, interpolated linearly in code and held constant beyond codes 4 and 27.

The vce and lv checks read stages 0 and 1 only for the bank and slices, since stages 2 and 3 repeat them with the sides swapped, and every stage for the HBTs.

## Results

Figures are from `signoff sim signoff/blequa.toml ring --corner X` on the schematic with estimated wire loads, at commit a463f8d (the schematic's comment text changed after it, not its netlist). Each corner runs at its own temperature (typ 27 C, slow 125 C, fast -40 C), and the hold runs at -40 C and 125 C inside every corner.

| figure | typ | slow | fast |
|---|---|---|---|
| f_low_ghz (row range_low, at most 1.6) | 1.106 | 0.967 | 1.308 |
| f_high_ghz (row range_high, at least 3.1), code 0 at 0.3 V | 4.800 | 4.033 | 5.676 |
| f_code00_ghz, code 0 at 0.6 V | 4.424 | 3.744 | 5.211 |
| f_code31_ghz | 1.184 | 1.024 | 1.407 |
| overlap_min_pct (row band_overlap, at least 20) | 71.8 | 72.4 | 71.5 |
| span_min_pct / span_max_pct | 17.8 / 19.0 | 15.9 / 18.1 | 17.8 / 18.9 |
| span_steps_min | 3.18 | 3.20 | 3.15 |
| alpha / law_misfit_codes | 9.88 / 1.45 | 9.94 / 1.69 | 10.03 / 1.45 |
| kvco_sign | -1 | -1 | -1 |
| kvco_edge_ratio_min / max | 0.64 / 1.41 | 0.38 / 1.28 | 0.82 / 1.53 |
| vctrl_cap_c00_ff / c15 / c31 | 794 / 816 / 815 | 772 / 787 / 804 | 837 / 877 / 884 |
| vce_max_v (row ring_vce, at most 1.6) | 1.107 | 1.115 | 1.095 |
| lv_vmax_v (row ring_lv_voltage, at most 1.32) | 1.225 | 1.172 | 1.273 |
| icc_ma | 6.05 | 7.13 | 5.30 |
| drift_c04_pct / c14 / c27, 0.6 V | -1.43 / -0.35 / -0.69 | -1.53 / -0.21 / -0.52 | -1.33 / -0.24 / -0.47 |
| drift_max_pct | 4.03 | 3.68 | 4.05 |
| hold_margin_c14_mhz | 62.3 | 50.8 | 73.5 |
| codes that the range needs | 5 to 24 | 2 to 20 | 9 to 30 |
| hold_margin_min_mhz (row ring_hold, at least 0), worst code | 34.1, code 24 | 32.0, code 20 | 32.1, code 30 |
| cpu_s | 1073 | 1157 | 1271 |

The gain at 0.6 V falls from code 0 to code 31 as follows (MHz/V, from the same runs).

| codes | typ | slow | fast |
|---|---|---|---|
| 0 to 7 | -1377 -1330 -1275 -1219 -1148 -1088 -1026 -970 | -1136 -1111 -1081 -1047 -995 -947 -895 -847 | -1579 -1522 -1453 -1384 -1304 -1237 -1169 -1108 |
| 8 to 15 | -908 -860 -814 -772 -733 -698 -666 -636 | -792 -748 -706 -668 -631 -599 -570 -543 | -1041 -989 -938 -892 -848 -810 -774 -740 |
| 16 to 23 | -610 -582 -560 -536 -518 -496 -480 -460 | -519 -494 -473 -453 -436 -418 -403 -386 | -711 -680 -653 -626 -605 -580 -560 -537 |
| 24 to 31 | -449 -430 -417 -400 -391 -374 -362 -347 | -373 -358 -346 -332 -323 -310 -300 -288 | -525 -502 -486 -465 -455 -435 -421 -404 |

The locked rows range_low, range_high and band_overlap and the rows ring_vce, ring_lv_voltage and ring_hold are met at every corner. The gain ratio to mid window (0.8 to 1.2) is not: the worst is 0.38 at 0.85 V for code 31 at slow and 1.53 at 0.35 V for code 31 at fast (ring-kvco-window.md). The drift at fixed code and vctrl stays within 2.84% at 0.6 V over temperature and vcc, but reaches 4.05% at 0.3 V (ring-temperature-drift.md). The bench takes 18 to 21 CPU minutes a corner against a budget of 6 (ring-bench-time.md). The swing is smaller than the 0.3 V that the load drop gives, 0.21 V at code 0 and 0.16 V at code 31 at typical, because the channel feeds of the connected slices load the collectors through the coupling cap_cmim (ring-slice-feeds.md).

The tuning curves of the typical run are in doc/plots/tuning_curves.png (benches/plots.py tuning on that run's bands.csv).
