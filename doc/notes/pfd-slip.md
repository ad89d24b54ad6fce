# Slip flag

The PFD's `slip` output is a second registered flag beside window, for the lock detector's loss-of-lock count. It is high for a comparison in which one of up and dn was still high on its own a coarse delay after the comparison began. The coarse threshold lies near a quarter of the reference period, within the specification's 1.7 to 3.3 ns at every corner, so that a phase step that the loop rides through sets it in few comparisons and a loop that has lost frequency sets it in most.

## Design

A nand2_1 of the flops' inverted outputs (`active`) rises with the first edge of each comparison, as busy does. An xor2_1 of up_n and dn_n (`apart`) is high only while exactly one of up and dn is high: from the first edge of a comparison to its second. It is low in the overlap and after the reset, where the nand that the window detector samples reads high. apart drives a chain of 14 dlygate4sd2_1 and one dlygate4sd1_1, whose output (`active_late`) clocks the sampling flop `slip_seen`, with apart on its D input. A comparison whose second edge came later than the chain's delay finds apart still high at the chain's output edge; one whose second edge came earlier has already pulled apart low. The new gates read up and dn from the Q_N outputs, which have their own output inverter in the kit flop, so up, dn and busy keep the loads that the window path and the pump were designed with.

In lock apart carries only the phase error, a few tens of picoseconds, which the first chain cell swallows, so the chain is quiet. The first version drove the chain from active, which is high for the whole overlap (0.8 ns at typ) in every comparison, so all fifteen cells switched twice each reference period. In the settling run at a charge tolerance of 1e-17 C that cost about 180 of some 640 time points a reference period, and it draws the same supply current in lock for no use.

A nand2b_1 holds slip_seen cleared from the start of each comparison (active rising) until one dlygate4sd2_1 of its own (`active_clear`) follows active, about 165 ps at typ. The flop can therefore only be set by the coarse edge of the same comparison. A comparison that ends before the coarse edge, or an apart pulse that the chain swallows, leaves it at 0 instead of the previous comparison's value. The clear can't take the chain's first cell as its delay now: that cell follows apart, which falls at the second edge, and during the overlap that follows it would clear slip_seen before slip_held had taken it.

`slip_held` copies slip_seen on the rising edge of rstb, as held does for window. For offsets well below the threshold, rstb rises before the coarse edge and slip_held takes the cleared 0. Near the threshold the coarse edge comes first and finds apart low, in the overlap or after the reset. Above it the coarse edge finds apart high. A nand2_1 of slip_held_n and up_n forms held or up, and a dfrbp_1 on ref retimes it to `slip`. Slip is therefore read like window, comparison k at ref edge k+2, and is high at every ref edge while fb is missing.

An inv_1 on fb matches the slip flop's clock pin on ref, and an inv_1 on dn_n matches the slip_stale input on up_n.

| net | cell | function |
|---|---|---|
| active | nand2_1 | up or dn, from up_n and dn_n |
| apart | xor2_1 | exactly one of up and dn high |
| active_late | 14 dlygate4sd2_1, 1 dlygate4sd1_1 | apart delayed by the coarse threshold |
| active_clear | dlygate4sd2_1 | active delayed by one chain stage |
| clear_n | nand2b_1 | low from active rising until active_clear follows |
| slip_seen | dfrbp_1 | apart on active_late rising, cleared by clear_n |
| slip_held | dfrbp_1 | slip_seen on rstb rising |
| slip_stale | nand2_1 | slip_held or up |
| slip | dfrbp_1 | slip_stale on ref rising |

## Delay chain

The range of 1.7 to 3.3 ns allows a spread of 1.94 between the fast and slow corners. Chains of each kit delay cell, driven by a nand2_1 at each corner, gave these rising-edge delays per cell:

| cell | fast (ps) | typ (ps) | slow (ps) | slow over fast |
|---|---|---|---|---|
| dlygate4sd1_1 | 84 | 114 | 161 | 1.91 |
| dlygate4sd2_1 | 123 | 165 | 232 | 1.89 |
| dlygate4sd3_1 | 253 | 346 | 495 | 1.96 |
| buf_1 | 42 | 56 | 78 | 1.88 |

A chain of sd3 cells long enough for 1.7 ns at fast reaches about 3.33 ns at slow, so the chain is made of sd2 cells, the fewest devices for the delay among the cells with the smaller spread. The whole path spreads by about 1.90, so the thresholds can sit only about 1% inside each end of the range.

## Bench

benches/pfd.sp keeps its window groups and adds single comparisons from comparison 30 on, with no fb edge at comparison 37. slip is read by its own logic flop on its own clock inverter.

| case | comparisons read | expected slip |
|---|---|---|
| 0 | 1, 2 | 0 |
| +1.0, −1.0 ns | 16, 17 and 19, 20 | 0 |
| −1.4, +1.4 ns | 30, 34 | 0 |
| −3.8, +3.8 ns | 31, 35 | 1 |
| −5, +5 ns | 32, 36 | 1 |
| 0 right after −5 ns | 33 | 0 |
| no fb edge | 37 | 1 |

slip_errors counts the wrong cases. The threshold is found by bisection between 1.4 and 3.8 ns, eight trials a sign, each trial one comparison read at slip_held. Each transient starts from the operating point and holds one trial of each sign, fb lagging the ref edge at 1 ns and leading the one at 11 ns. slip_threshold_lag_ns (fb lagging) and slip_threshold_lead_ns are the middles of the last intervals, within 4.7 ps, and slip_threshold_ns is their mean.

With the clear removed (slip_seen's RESET_B tied high) the case right after −5 ns read 1 at typ, the only wrong case.

## Results

`signoff sim signoff/blequa.toml pfd` at each corner on commit 95e5ac0 (chain from apart), schematic with wire loads. Every case read as expected at every corner.

| corner | threshold lag, lead (ns) | slip_threshold_ns | slip_errors | overlap (ns) | skew (ps) | window_errors | window rise, fall (ns) | cpu_s |
|---|---|---|---|---|---|---|---|---|
| typ | 2.333, 2.323 | 2.328 | 0 | 0.796 | 0.55 | 0 | 0.223, 0.201 | 223 |
| slow | 3.270, 3.261 | 3.266 | 0 | 1.136 | 0.87 | 0 | 0.309, 0.281 | 231 |
| fast | 1.723, 1.714 | 1.719 | 0 | 0.576 | 0.19 | 0 | 0.160, 0.148 | 219 |

With the chain driven from active (commit fb971b2) the thresholds were 2.319, 3.252 and 1.719 ns, with the same case results; the start at apart's edge, one xor2 delay after the first edge, is matched by its fall one xor2 delay after the second, so the threshold moved by at most 14 ps.

The first bisection, with 14 sd2 cells and neither the sd1 cell nor the dummy on dn_n, gave 1.640 and 1.629 ns at fast, below the range, and 3.116 and 3.073 ns at slow (lag, lead). up_n then carried one gate more than dn_n, which put the lag threshold 43 ps above the lead at slow. The dummy inv_1 and the sd1 cell at the end of the chain gave the thresholds above.

The new loads on ref and rstb moved the printed figures of the window path. At typ on 0cd842e the bench read an overlap of 0.784 ns, a skew of 2.7 ps and window rise and fall of 0.215 and 0.193 ns, and the README gives 1.120 and 0.568 ns of overlap at slow and fast for d1f11ec. In a run at typ with the slip path's clock pin on rstb moved to ground, the overlap fell by 15 ps, and with the new gates moved off up_n and dn_n it rose by 4 ps. The window cases read as before at every corner.

With tests/faults/pfd_short_reset_delay.patch applied to fb971b2, the overlap read 0.3965 ns at fast, so pfd_overlap_low is still missed there, by 3.5 ps. With the patch on bdadca8 the overlap read 0.546 ns at typ and 0.769 ns at slow, which meet the row, so the fault is caught at fast alone.

## Failures met

ngspice read the case name 0_after_m5000 in a control-block list as the number 0, so slip_0 was printed twice. The case is named after_m5000.

A measure at the last time point of a transient fails as out of interval, so the trials read 20 ps before the end.

Each operating point of the bench took about 6 s: the first Newton solve failed, gmin stepping then failed too, and source stepping converged. Skipping gmin stepping cut it to 1 s, but with the fault patch applied the operating point then failed at typ and fast, which would have passed for a caught fault. Trials from zero volts (uic) avoid the operating point, but the delay chain then carries a start-up wave for about 4 ns at slow, and the slow threshold read 66 ps low (3.186 and 3.195 ns). With `.option noopiter` the solve starts at gmin stepping and converges in under a second at every corner, with and without the fault, and the trials run from the operating point in pairs. The lag threshold at slow read 3.252 ns from the operating point that source stepping found and 3.242 ns from the one that gmin stepping finds, one step of the search apart.

With the slip path, the model bench's PFD-and-pump deck and the spur bench's lock decks found no operating point at typ, where the PFD without it converged in dynamic gmin stepping. Nodesets on the flops' outputs, `.ic`, rshunt, noopiter, more gmin or source steps and pivrel 0.1 each failed in the spur bench at 0.6 and 0.9 V. A start with the whole detector at rest converges: up, dn, busy, active and apart low, rstb, both_n and clear_n high. With it the spur bench at typ gave every figure (offset 14.9, 3.3 and −3.3 ps at 0.3, 0.6 and 0.9 V, spur −55.3 dBc, on 955dbfc), and the loop bench's fit passed the model deck at every corner. It is `pfd_at_rest` in benches/model_bench.py (doc/notes/pfd-slip-operating-point.md).

The bench took 254 to 258 CPU s a corner on fb971b2 and 219 to 231 s on 95e5ac0 (470 devices in the PFD), with other runs sharing the machine, against 49 to 59 s in the README's run of d1f11ec with 212. Its main run is bound by the largest step, 21,600 points for 400 ns, and every device is evaluated at every point. The short benches together already took 607 to 658 s a corner in that run, against the budget of 10 minutes.
