# Phase-frequency detector

The PFD (circuits/pfd.sch, subcircuit `pfd`) is a tri-state detector built of kit standard cells and simulated at transistor level from the kit's SPICE netlists. Besides up and dn for the charge pump it produces `window`, a registered flag for the lock detector that is high when the ref and fb edges of a comparison were far apart, and `slip`, the same kind of flag at a coarse threshold near a quarter of the reference period (pfd-slip.md).

## Design

Two dfrbp_1 flops with D tied to vdd are clocked by ref (`up`) and fb (`dn`). A nand2_1 detects both outputs high and clears both flops through a dlygate4sd3_1 on RESET_B. The delay keeps up and dn high together for a short overlap in lock, which removes the dead zone. The overlap is the sum of clock to Q, the nand, the delay cell and RESET_B to Q. A dlygate4sd2_1 in its place gave 0.44 ns at the fast corner, too close to the 0.4 ns floor, so the slower sd3 cell is used.

The window detector measures how long up xor dn lasts without forming the xor. An or2_1 (`busy`) rises on the first edge of each comparison, whichever input it comes from. Two dlygate4sd1_1 in series delay that edge, and the delayed edge clocks a dfrbp_1 (`seen`) whose D input is `both_n`, the nand output. `seen` is 1 when the second edge had not yet arrived at the end of the delay, for either sign of the error. The flop is clocked exactly once a comparison, so it needs no clear and never mixes two comparisons.

A second flop (`held`) copies `seen` on the rising edge of `rstb`, which ends the reset pulse. That edge follows the second input edge by the whole overlap plus the reset delay, so `seen` has always settled by then, even for offsets near zero. A third flop, clocked by ref, takes `held` or `up` and drives `window`. The or with up sets window when a comparison has not ended by the next ref edge. A stopped divider then raises window at every ref edge instead of freezing the last result.

An inv_1 on fb matches the load of the second flop that ref clocks, so that up and dn rise within 1 to 4 ps of each other at zero offset. Three 2 fF capacitors (`Cwire_up`, `Cwire_dn`, `Cwire_rstb`) estimate the fan-out wiring inside the cell.

The window threshold is set by the two delay cells plus the or2 and the sampling flop. It was measured by stepping the offset in 20 to 30 ps steps with the first logic flop reading window:

| corner | threshold, fb leading | threshold, ref leading |
|---|---|---|
| fast | 130 to 150 ps | 130 to 150 ps |
| typ | 170 to 190 ps | 190 to 210 ps |
| slow | 230 to 260 ps | 260 to 290 ps |

The architecture names a 300 ps kit delay. A 300 ps threshold at typical grows to about 435 ps at the slow corner, where a 400 ps error must already read high, so the threshold is placed near 190 ps. That leaves about the same ratio of margin at both ends (100 ps against 130 ps at fast, 400 ps against 290 ps at slow).

## Ports

| port | direction | function |
|---|---|---|
| vdd, gnd | supply | 1.2 V CMOS supply and ground |
| ref | in | 100 MHz reference, rising edge active |
| fb | in | feedback clock from divider cell 3, rising edge active |
| up | out | high from a ref edge until both flops are cleared |
| dn | out | high from a fb edge until both flops are cleared |
| window | out | registered in the ref domain, high when the comparison it reports was wider than the threshold |
| slip | out | registered in the ref domain like window, at the coarse threshold of pfd-slip.md |

Each of up and dn is designed to drive one inv_1 input of the pump plus about 4 fF of wire. window and slip are each designed for one flop input of the logic plus about 5 fF.

## Window timing

Comparison k is the one that starts at ref edge k, or at the fb edge that precedes it.

| item | value |
|---|---|
| window changes | 0.14 ns (fast) to 0.30 ns (slow) after the ref rising edge at the PFD, and only then |
| after ref edge k+1 | window is 1 if comparison k lasted longer than the threshold, or if up was still high at edge k+1 |
| read by the logic | on ref rising edge k+2, a whole cycle after it changed |
| hold at the logic | the logic's window flop must be clocked no later than 0.1 ns after ref reaches the PFD, because window can change 0.14 ns after ref at the fast corner |
| ordering limit | `held` is written 2.0 ns (slow) after the later input edge, so for ref-leading errors above about 7.5 ns window reports comparison k-1 or the up-still-high case, which are both high for such errors |

The lock detector therefore sees each comparison two ref edges after it started, one edge later than a direct sample of up and dn would give. Lock (16 cycles with window low) and the slip count for loss of lock are delayed by that one cycle. After power-up `seen`, `held` and `window` have no reset. They carry the result of a real comparison within three ref edges.

## Cells

| cell | count | MOS devices |
|---|---|---|
| sg13g2_dfrbp_1 | 8 | 272 |
| sg13g2_dlygate4sd1_1 | 3 | 24 |
| sg13g2_dlygate4sd2_1 | 15 | 120 |
| sg13g2_dlygate4sd3_1 | 1 | 8 |
| sg13g2_or2_1 | 2 | 12 |
| sg13g2_nand2_1 | 3 | 12 |
| sg13g2_nand2b_1 | 1 | 6 |
| sg13g2_xor2_1 | 1 | 10 |
| sg13g2_inv_1 | 3 | 6 |
| total | 37 | 470 |

## Testbench

benches/pfd.sp drives ref and fb from pulse sources with 30 ps edges through inv_1 cells. up and dn each drive an inv_1 input and 4 fF, standing in for the pump. window drives the D input of a dfrbp_1 clocked by its own inv_1 from the ref source, standing in for the first flop of the logic, plus 5 fF. The offset of fb against ref steps every three comparisons through 0, +100, -100, +400, -400, +1000, -1000, +2000 and -2000 ps and back to 0 (positive when fb lags). The stacked fb sources keep one unbroken edge train, so the steps also show when window changes.

The second and third comparison of each offset are read at the flop output. A case is wrong when either reading differs from the expected value or lies between 20% and 80% of vdd. Overlap is taken at the third comparison at zero offset as the time both up and dn are above vdd/2. The window delays are taken at the step from -100 to +400 ps (ref edge 10) and at the final step from -2000 ps to 0 (ref edge 28), and the bench fails if window changes more than 2 ns after that edge. Every measure is checked, and a failed one makes the deck print an error and exit with status 1 without any figure. The slip cases and the threshold search are in pfd-slip.md.

| figure | meaning |
|---|---|
| overlap_ns | time both up and dn are high at zero offset |
| up_dn_skew_ps | up rising minus dn rising at zero offset |
| up_width_p1000_ns, dn_width_p1000_ns | pulse widths with fb lagging by 1000 ps |
| up_width_m1000_ns, dn_width_m1000_ns | pulse widths with fb leading by 1000 ps |
| window_0, window_p100 ... window_m2000 | value read by the logic flop, 0 or 1 (expected 0, 0, 0, 1, 1, 1, 1, 1, 1) |
| window_errors | cases read wrongly |
| window_rise_ns, window_fall_ns | ref rising edge to window changing |

## Results

Schematic with wire loads, `signoff sim` at each corner. The last two rows are crossings run the same way with `--at`.

| corner | overlap (ns) | skew (ps) | up, dn at +1000 ps (ns) | up, dn at -1000 ps (ns) | window 0, ±100, ±400, ±1000, ±2000 | errors | window rise, fall (ns) | CPU time |
|---|---|---|---|---|---|---|---|---|
| typ | 0.784 | 2.7 | 1.770, 0.767 | 0.771, 1.769 | 0, 0 0, 1 1, 1 1, 1 1 | 0 | 0.215, 0.193 | 1.8 min |
| slow | 1.120 | 4.1 | 2.101, 1.098 | 1.102, 2.099 | 0, 0 0, 1 1, 1 1, 1 1 | 0 | 0.298, 0.270 | 1.9 min |
| fast | 0.568 | 1.4 | 1.558, 0.556 | 0.559, 1.557 | 0, 0 0, 1 1, 1 1, 1 1 | 0 | 0.153, 0.142 | 1.9 min |
| slow at -40 °C | 0.987 | 3.6 | 1.969, 0.967 | 0.970, 1.968 | 0, 0 0, 1 1, 1 1, 1 1 | 0 | 0.300, 0.266 | 2.4 min |
| fast at 125 °C, 1.14 V | 0.789 | 2.7 | 1.776, 0.773 | 0.778, 1.775 | 0, 0 0, 1 1, 1 1, 1 1 | 0 | 0.187, 0.178 | 2.2 min |

The overlap stays within 0.4 to 1.3 ns at every corner and crossing run. These runs predate the slip path, whose loads moved the overlap and the window delays by up to 16 ps (pfd-slip.md). The thresholds above were measured with a separate deck outside CI and are not printed by the bench. No mismatch run was made.
