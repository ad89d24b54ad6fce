# Ring bench CPU time

The ring bench (benches/ring.sp) runs each of the 32 codes as its own transient, with vctrl stepped through 0.3, 0.4, 0.6, 0.8 and 0.9 V, and runs codes 4, 14 and 27 again at -40 °C and 125 °C with vcc at 2.375 V and 2.625 V and vctrl at 0.3, 0.6 and 0.9 V. The architecture gives it 6 CPU minutes a corner. The deck of commit c333b55 (the one of ring-bench-time.md) was replaced by the deck of commit d895123, which cuts the segments, the count and the time step. The CPU time of one run moves by up to 40% with the load of this shared machine, so the Newton iterations are the firmer measure. They were counted on copies of both decks with the same netlist and rusage after every transient, run in the same hour as the bench runs.

| corner | CPU s, ring bench, before and after | CPU s, copies, before and after | Newton iterations, before and after | time points, before and after |
|---|---|---|---|---|
| typ | 611, 309 and 438 | 639, 407 | 183 000, 122 500 (-33%) | 42 460, 25 877 |
| slow | 532, 459 | 707, 480 | 189 000, 127 200 (-33%) | 42 460, 25 825 |
| fast | 725, 615 | 847, 614 | 225 100, 160 900 (-29%) | 42 487, 25 926 |

The ring bench column is `signoff sim signoff/blequa.toml ring --corner X`, one run a corner, with cpu_s as the bench printed it. The second typ run of the new deck (commit a8d913c, the same deck with one comment changed) gave the same figures and 438 s. The operating points take 15 100, 22 700 and 28 200 of the iterations at typ, slow and fast (44 runs), the same in both decks, and the twelve hold runs about a quarter.

## What each figure needs

| figure | codes | vctrl | runs |
|---|---|---|---|
| f_low_ghz, f_high_ghz | slowest and fastest band, found at 0.6 V among all codes | 0.9 V, 0.3 V | bands |
| overlap_min_pct, span_steps_min | every adjacent pair | 0.3, 0.6 and 0.9 V | bands |
| span_min_pct, span_max_pct | every code | 0.3, 0.6 and 0.9 V | bands |
| alpha, law_misfit_codes | every code | 0.6 V | bands |
| kvco_cNN_*, kvco_edge_ratio_min, kvco_edge_ratio_max | every code | all five | bands |
| vctrl_cap_* | 0, 15 and 31 | charge at the ends of the 0.4 V and 0.6 V segments | bands |
| vce_max_v, lv_vmax_v, icc_ma | 0 and 31 | whole transient | bands |
| drift_* | 4, 14 and 27 | 0.3, 0.6 and 0.9 V | hold |
| hold_margin_* | 4, 14 and 27 in the four conditions, with the band and step of every code that the range needs | 0.3, 0.6 and 0.9 V | hold and bands |

Every code therefore needs all five levels. The gain ratios are taken over all codes, and the overlap row compares each pair of adjacent bands, for which an interpolated band should not stand in. Codes cannot share one transient either. With the ring running, the RF on the slice feeds lifts the level nodes over tens of nanoseconds (lev1 from 0.024 V to 0.08 V over 40 ns at code 31 while vctrl stepped from 0.3 V to 0.9 V, typical, dev deck), and the frequency keeps falling by 0.01 to 0.05% a cycle at 0.6 to 0.9 V. A code measured after another one in the same transient would read a few tenths of a percent lower than a code started on its own, and each 0.2% between two adjacent codes moves their overlap by about one point.

## Changes

1. Segments. In units of the period at 0.3 V, the first segment is 3.4 units instead of 4.5, and every later level is a ramp of 0.25 units and a flat part of 2.5 units instead of 3.25. The count skips 2.0 units of the first segment and 1.0 unit of every later flat part. A code takes 14.4 units instead of 18.5.
2. Counting. benches/ring_post.py counts whole cycles on the rising and the falling zero crossings of all four differential phases, eight events a cycle, each against its own earlier crossing. A window of 1.125 periods then always holds a whole cycle, against two periods for the rising crossings of one phase. The window of 1.5 units covers the period at 0.9 V, which is at most about 1.2 units.
3. Time step. Trap takes at most a 40th of the unit instead of a 55th. Every frequency then reads about 0.2% lower (4.8004 and 4.7899 GHz for code 0 at 0.3 V, 1.3156 and 1.3129 GHz for code 31, dev decks, typical). The error is nearly the same share at every level, so gains, ratios and overlaps move far less.
4. Kick. The 6 fC kick into c0p grows with alpha + code, to 24 fC at code 31, whose collectors carry about four times the capacitance of code 0. The third cycle of code 31 then lies 0.03% from the settled value, against 0.6% with 6 fC (dev decks, typical), so two cycles of start-up are enough at every code.
5. Hold runs. They take the same segments in units of 1.05 times the code's period at the corner, because a hot run or a low vcc is slower, and a step of 0.9 times that period over 40 for a cold run. A hold run has 463 time points instead of 678, and a code 635 instead of 1073.

The first code has no measured period. Its unit is 260 ps, long enough for the slow corner (248 ps at 0.3 V), and its step is a 40th of 210 ps, the typical period. Every later code takes both from the period that the code before measured.

## Settling after a step

The skip of 1.0 unit comes from runs with segments of 8 to 10 periods (dev decks). The table gives two cycles of ph0 after each step, as a share above the cycle five periods later, and the time from the end of the ramp to the start of each cycle in periods at 0.3 V.

| run | step | first cycle | second cycle |
|---|---|---|---|
| code 0, typical | 0.4 to 0.6 V | +0.34% (0.44) | +0.06% (1.53) |
| code 0, typical | 0.6 to 0.8 V | +0.57% (0.29) | +0.11% (1.42) |
| code 31, typical | 0.4 to 0.6 V | +0.76% (-0.22) | +0.10% (0.88) |
| code 31, typical | 0.8 to 0.9 V | +0.46% (0.29) | +0.24% (1.47) |
| code 16, fast | 0.6 to 0.8 V | +1.18% (0.31) | +0.18% (1.48) |
| code 16, fast | 0.8 to 0.9 V | +1.28% (0.10) | +0.27% (1.28) |
| code 14, -40 °C, 2.375 V, typical | 0.3 to 0.6 V | +1.35% (-0.08) | +0.20% (1.02) |
| code 14, 125 °C, 2.375 V, typical | 0.6 to 0.9 V | +0.30% (0.66) | +0.25% (1.83) |

The fast part of the step is over after about one period. What remains falls by 0.02 to 0.1% a cycle and is the slow lift of the levels, which does not end within any segment that the bench can afford, so every timing reads it at some point of its course. The old deck started its count 0.49 units after the ramp and read one to three cycles of ph0.

## Figures before and after

Ring bench at every corner, the deck of commit c333b55 before and that of commit d895123 after, from the schematic.

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| CPU (s) | 611 | 309 | 532 | 459 | 725 | 615 |
| f_low_ghz | 1.1064 | 1.1059 | 0.9668 | 0.9662 | 1.3085 | 1.3082 |
| f_high_ghz | 4.8005 | 4.7934 | 4.0326 | 4.0288 | 5.6760 | 5.6647 |
| f_code00_ghz | 4.4244 | 4.4182 | 3.7435 | 3.7407 | 5.2106 | 5.2026 |
| overlap_min_pct | 71.83 | 71.80 | 72.41 | 72.28 | 71.54 | 71.36 |
| span_min_pct, span_max_pct | 17.77, 18.99 | 17.68, 18.90 | 15.89, 18.11 | 15.79, 18.01 | 17.84, 18.87 | 17.76, 18.78 |
| alpha | 9.878 | 9.865 | 9.938 | 9.941 | 10.030 | 10.010 |
| Kvco at 0.6 V, codes 0 and 31 (MHz/V) | -1378, -347 | -1371, -344 | -1136, -288 | -1130, -286 | -1579, -404 | -1572, -400 |
| kvco_edge_ratio_min, kvco_edge_ratio_max | 0.640, 1.414 | 0.642, 1.430 | 0.379, 1.279 | 0.384, 1.271 | 0.821, 1.531 | 0.781, 1.550 |
| vctrl_cap, codes 0, 15, 31 (fF) | 794, 816, 815 | 823, 798, 825 | 772, 787, 804 | 767, 781, 794 | 837, 877, 884 | 814, 857, 871 |
| drift_max_pct | 4.03 | 4.04 | 3.68 | 3.70 | 4.05 | 4.05 |
| hold_margin_min_mhz | 34.11 | 33.50 | 32.05 | 30.94 | 32.07 | 31.50 |
| vce_max_v | 1.1067 | 1.1037 | 1.1155 | 1.1155 | 1.0949 | 1.0949 |
| lv_vmax_v | 1.2254 | 1.2261 | 1.1720 | 1.1720 | 1.2729 | 1.2724 |

Every row that reads a ring figure (range_low, range_high, band_overlap, ring_vce, ring_lv_voltage, ring_hold) is met at every corner with either deck. Frequencies moved by -0.02 to -0.2%, mostly from the time step, and the hold margins by -0.6 to -1.1 MHz with them.

The least gain ratio at fast fell from 0.82 to 0.78 (code 16 at 0.85 V). The shorter segments read 0.8 V and 0.9 V earlier after the start, with less lift of the levels, and the top slope is the difference of two frequencies 2.5% apart, so 0.1% between them moves the ratio by about 0.03. Code 16 at fast with segments of 8 units reads 0.84 to 0.85 (dev deck), so neither deck gives the ratio to better than a few hundredths.

The vctrl capacitance averages the charge over the last whole cycle of ph0 before the end of each segment. When the end moves by an eighth of a period, the cycle that it picks changes and the figure moves by 20 to 40 fF in either deck (code 0 at typ: 794, 802 and 782 fF from the old run, 823 and 780 fF from the new one), so it carries about 3% from that choice alone.

## Tried and not kept

| trial | result (dev decks, typical) |
|---|---|
| a 30th and a 25th of the unit a step | code 0 at 0.3 V reads 0.6% and 1.0% low |
| steps set by the truncation error, trtol 1 to 3, at most a 20th of the unit | 766 points at trtol 1 reading 0.38% low, 495 at trtol 3 reading 1.4% low, more CPU than a fixed 40th |
| KLU | the operating point ends in NaN in the bias cell |
| reltol 2e-3, abstol 1e-10 | 3 to 4% fewer iterations |
| operating point without noopiter, with and without reset between runs | Newton fails and gmin stepping follows, 409 iterations against 309 |
| gminsteps of 0, 3 or 100 instead of the dynamic stepping, typ and fast | no operating point after about 35 000 iterations, against 309 (typ) and 676 (fast) |

## Open

The budget of 6 CPU minutes is met only at typ, and only in a quiet spell of the machine (309 s in one run, 438 s in the next). In the clean-clone `.ci/run` of commit 5446c97 the old deck took 1184 s at typ, about twice its time alone, so CI should expect 600 to 800 s a corner from this deck. The rest of the time lies in the 160 points themselves, each a settling of about one period and a count of about one period, and in the twelve hold runs (a quarter of the iterations). A further cut needs fewer devices (ring-bench-time.md) or a shorter settling, which the lift of the levels does not allow.
