# Ring oscillator

The ring (circuits/ring.sch) is four differential ECL stages of npn13G2 in a loop, closed through one crossed pair for the inversion. Each stage is a cascoded pair with rppd loads and two emitter followers, whose outputs are the phases ph0 to ph3. Stage 0 gives I and stage 2 gives Q, two stage delays apart, which is 90 degrees in a four-stage ring. Every collector node carries a 5-bit binary bank of cap_cmim switched to gnd, and three slices of MOS varactors for the fine tune. The whole oscillator is this one cell, so that it can be drawn as one layout.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vcc | supply | 2.5 V | stages and followers |
| vdd | supply | 1.2 V | varactor bias ladder, about 20 uA |
| gnd | supply | 0 V | |
| vbn | input | about 0.93 V | gate of the hv tail units, from the bias cell |
| vcas | input | about vcc - 0.2 V | cascode bases, from the bias cell |
| vctrl | input | 0.3 to 0.9 V | varactor source and drain, a higher vctrl gives a higher frequency |
| b0 to b4 | input | CMOS, b4 is the MSB | band code, with every bank capacitor off and the fastest band at code 0 |
| ph0p/n to ph3p/n | output | high about vcc - 0.85 V, 0.3 V single-ended swing | follower outputs of stages 0 to 3, ph0 is I and ph2 is Q |

## Stage

| device | size | bias | reason |
|---|---|---|---|
| pair | npn13G2 Nx=1 | 0.5 mA tail, five hv units at vbn | close to peak fT at 0.5 mA |
| cascode | npn13G2 Nx=1 | base at vcas | keeps the pair far below 1.6 V Vce |
| load | rppd 2 um x 4.4 um, about 600 Ohm | | 0.3 V swing |
| follower | npn13G2 Nx=1 | 0.3 mA, three hv units at vbn | drives the next pair and one buffer |

A pair driven through a follower sees two Vbe across its off device, which exceeds the npn13G2 rating at 27 C and below. The cascode holds the pair collectors at vcas - Vbe, and the largest Vce in the ring stays near 1.13 V at typical and 1.19 V at the fast corner. Stage k takes its inputs from stage k - 1, and stage 0 takes ph3n on its positive input. The phases follow their inputs, so phkp is high when the stage's positive input is high. At typical the followers swing between about 1.37 V and 1.66 V and the tail nodes sit near 0.77 V.

The ring draws 4.6 mA from vcc at typical (four 0.5 mA tails, eight 0.3 mA followers, and the cascode base currents through vcas).

## Band bank

Each of the eight collector nodes has its own bank. Bit k is 2^k parallel cap_cmim units of 2.15 um x 2.15 um (about 7.3 fF each) in series with 2^k parallel sg13_lv_nmos switch units (w = 0.6 um, l = 0.13 um, ng = 2) to gnd, with the gate at bk. Capacitor and switch scale by the same multiplier, so that the on resistance times capacitance and the off-state share are equal for every bit. An off switch lets its drain float near gnd and adds only its junction and overlap capacitance in series with the cap_cmim. Every switch terminal stays within vdd.

The period grows almost linearly with code. A straight fit of 1/f to code at 0.6 V gives alpha = C(code 0)/C(LSB) of 9.2 at typical. The first codes step 1/f by about two thirds of the step of the last codes, because the device delays are a larger share of the period at code 0, and the worst misfit of the straight law is 1.4 codes. The calibration's fold must tolerate that, which its walk back between adjacent codes does.

## Varactors

The fine tune uses sg13_lv_nmos with rfmode=1 as inversion-mode varactors, with l = 0.5 um for a low threshold and a capacitance ratio of about four. Source and drain are tied to vctrl and the body to gnd. The gate couples to the collector through a cap_cmim and takes its DC level through a 20 kOhm rppd (0.5 um x 40 um) from a bias tap. A higher vctrl depletes the channel, so the capacitance falls and the frequency rises.

One varactor moves through its C-V transition within about 0.2 V of control voltage, even with the 0.25 V peak-to-peak swing on its gate. The three slices have staggered bias levels so that their transitions are spread over the window, which is the multi-bias technique of "A Design of Multi-Band VCO with Low VCO Gain Variation" (section III).

| slice | varactor | coupling cap_cmim | gate bias at typical | C-V centre at typical |
|---|---|---|---|---|
| 1 | w = 0.93 um, ng = 2 | 4.84 um x 4.84 um | 0.74 V (0.61 vdd) | about 0.37 V |
| 2 | w = 0.7 um, ng = 2 | 4.19 um x 4.19 um | 0.87 V (0.72 vdd) | about 0.5 V |
| 3 | w = 1.62 um, ng = 2 | 4.41 um x 4.41 um | 1.13 V (0.945 vdd) | about 0.76 V |

The taps come from one ladder of 18 equal rppd units (0.5 um x 6 um) from vdd to gnd, with 1, 4, 2 and 11 units between them, and each tap is decoupled by a 6 um x 6 um cap_cmim. The levels are fractions of vdd, so the C-V centres move with vdd. At the fast corner the higher vdd meets the higher threshold at -40 C, and the two roughly cancel.

The top slice limits the window. Its gate swings about 0.1 V above its bias, and the gate to body voltage of an lv device must stay below 1.32 V with vdd at 1.26 V and the larger swing of the fast corner. That caps its bias near 0.945 vdd and its C-V centre near 0.76 V, so the gain falls off above about 0.8 V (ring-kvco-window.md). The largest lv terminal voltage is 1.23 V at typical and 1.27 V at the fast corner, on the gate of the top slice.

The varactors load vctrl with 157 fF in total at 0.6 V and typical (channel and junction capacitance of 24 devices), and more at the fast corner. The loop filter counts it as part of its C2.

## Wire loads

The floorplan guess is a row of four stage tiles of about 40 um x 60 um, with the bank and varactors of each collector beside its load and the buffers next to the followers. Each collector net then runs about 60 um and each follower output about 80 um. The estimates are plain capacitors named for their nets, Cwire_cKp and Cwire_cKn of 6 fF on every collector and Cwire_phKp and Cwire_phKn of 8 fF on every follower output. They are removed once the ring is drawn and extracted.

## Testbench

benches/ring.sp runs the ring with the bias cell and with the four buffers of the loop on its phases (phase_buffer on ph0 and ph2 with 20 fF a side, divider_buffer on ph1 and ph3 with the divider clock input size). The code bits come through kit inverters and vctrl from a source. It sweeps 32 codes by five control voltages (0.3, 0.4, 0.6, 0.8 and 0.9 V) as separate transients, with trap and 50 steps a cycle, two cycles of start-up and six measured cycles. Step and length of every run follow the period measured in the run before, so the same deck serves every corner. Further runs give the vctrl capacitance from a 100 mV ramp at code 15, the device voltages at codes 0 and 31, and codes 0 and 31 at 0.6 V at -40 C and 125 C. benches/ring_post.py reads the waveforms, prints the figures and writes bands.csv. Every figure is from the schematic with estimated wire loads.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | lowest frequency of the slowest band and highest of the fastest band over the window |
| f_code00_ghz, f_code31_ghz | end bands at 0.6 V |
| overlap_min_pct | least overlap of adjacent bands, as a share of the narrower span |
| span_steps_min | least ratio of the narrower span of two adjacent bands to their step at 0.6 V |
| alpha, law_misfit_codes | straight fit of 1/f at 0.6 V to code, and its worst misfit |
| kvco_cNN_v0p35_mhz_v, _v0p60_, _v0p85_ | gain of code NN, the slopes over 0.3 to 0.4 V, 0.4 to 0.8 V and 0.8 to 0.9 V |
| kvco_edge_ratio_min, kvco_edge_ratio_max | extreme ratio of the 0.35 V and 0.85 V gains to the 0.6 V gain over all codes |
| vctrl_cap_ff | charge drawn by a 0.55 V to 0.65 V ramp of vctrl at code 15, per volt |
| vce_max_v | largest Vce of any npn13G2 of the ring over three cycles at codes 0 and 31 |
| lv_vmax_v | largest voltage between two terminals of a bank switch or varactor, same cycles |
| icc_ma | ring current from vcc |
| drift_cNN_mhz, drift_cNN_pct | change of code 0 and code 31 at 0.6 V from -40 C to 125 C |
| lock_margin_cNN_mhz | half span less half a step, 25 MHz and the drift, positive if a band chosen cold holds lock hot |

The frequencies carry an uncertainty of about 0.1 to 0.2% from the slow thermal settling after start-up (ring-start-kick.md). Gains and overlaps are differences within a code and barely see it.

A corner takes about 25 CPU minutes on this machine, so the bench entry allows 45 minutes. One time step of the ring with its loads and the bias cell costs about 14 ms (about 150 PSP, VBIC and r3_cmc instances at four Newton iterations a step), and 160 runs of about ten cycles at 50 steps are 80,000 steps. Six measured cycles replace the twenty of the plan for that reason. Six and twenty cycles gave the same frequency within 0.1%, which is below the start-up creep.

## Results

RESULTS_TABLE
