# Band calibration logic

The module `calibration` (logic/calibration.sv) chooses the ring's bank code before the loop closes. It runs on the 100 MHz reference with an asynchronous active-low reset. While it works, vctrl is held at mid window and divider cells 0 to 2 are forced to divide by 2, so the transistor counter sees the ring at f/8. Each count presets the counter to 4N, opens its gate for 32 reference cycles and reads the signed residue. The residue is folded into a new code until two adjacent codes bracket the target, and the code with the smaller residue is kept. The loop is then released. The start-up sequencer, the lock detector and the register block will be added around this module later.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | reference clock, 100 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| n | in | 5 | divide ratio N, 16 to 31 |
| start_band | in | 5 | code used in reset and for the first count (15 in a part) |
| q | in | 8 | counter value |
| borrow | in | 1 | sticky borrow of the counter |
| band | out | 5 | bank code, b4 is the MSB |
| s | out | 5 | pump scale from the table below |
| p | out | 4 | divider program, 0 until release, then N − 16 |
| force2 | out | 1 | high until release |
| hold | out | 1 | high until release |
| load | out | 1 | counter preset |
| gate | out | 1 | counter enable, exactly 32 cycles a count |
| done | out | 1 | set at release and kept until reset |
| unreachable | out | 1 | set at release when an edge code failed its second count |
| edge_count | out | 1 | high from the decision to the end of the second count at an edge code |
| band_moves | out | 5 | number of changes of band since reset |
| measurements | out | 3 | number of counts since reset, the edge count included |
| residue | out | 9 | last residue R, two's complement |

The counter preset is not an output because it is 4N, wired as preset[6:2] = n and preset[1:0] = 0.

## Parameters

| parameter | default | meaning |
|---|---|---|
| ALPHA_Q4 | 192 | α = C(code 0)/C(LSB) of the bank in sixteenths (192 is α = 12.0), at most 1551 |
| MAX_MEASUREMENTS | 5 | counts before the logic releases without a bracket, the edge count not included |

The default α is a placeholder until the ring bench reports the bank ratio.

## Sequence

In reset, band follows start_band, hold and force2 are high, and every other output is low. The first clock edge after reset release takes start_band into the code register and raises load. Every count then runs on the edges below, counted from the edge that raises load.

| edge | action |
|---|---|
| 0 | load rises (the counter presets on its own clock) |
| 1 | band takes the new code, except on the first count |
| 2 | load falls, gate rises |
| 34 | gate falls |
| 36 | {borrow, q} is read into residue and load rises for the next count |
| 37 | the fold either moves band (edge 1 of the next count) or releases |

A count takes 36 reference cycles, so K counts release at 36K + 1 cycles after the first edge that follows reset release. At release, hold and force2 fall, p takes N − 16, done rises and load falls after its single cycle. band stays at the kept code, and nothing changes until the next reset.

## Residue

The residue is R = 4N − M, where M is the number of f/8 edges in the gate. One count is 25 MHz at the ring. {borrow, q} is read as a 9-bit two's complement number, so a set borrow gives R = q − 256. M never exceeds 4N + 256, so the counter wraps at most once. A positive R means the ring is slow.

## Fold

The bank is close to linear in period, T(code) ∝ α + code, so the code that would meet the target is

  code' = code − (α + code) · R / (4N).

The ratio (α + code)/(4N) is computed in Q12 by a 13-step restoring division while the gate is open, so only one 13 × 9 multiplication remains for the fold cycle. The step is the rounded product, at least one code when R is not 0 and at most 31. The new code is clamped to 0 to 31, and a positive R moves towards code 0.

## Decisions

After each count the first matching row applies.

| condition | action |
|---|---|
| this was the edge count | release at this code, unreachable set when R is not 0 and has the sign of the first count |
| R = 0 | release at this code |
| sign of R differs from the previous count, codes adjacent | release at the code with the smaller \|R\|, the newer one on a tie |
| sign of R differs, codes further apart | keep the previous count as the far bracket and step one code towards it |
| walking back, the next code is the far bracket | release at the smaller \|R\| of this code and the far bracket |
| walking back | step one code towards the far bracket |
| code 0 with R > 0, or code 31 with R < 0 | count again at the same code with edge_count high |
| otherwise | fold |

A code with the smaller |R| is kept only between adjacent codes, because the step in MHz grows with frequency. When MAX_MEASUREMENTS counts have been made without a release, the logic moves to the code that the next count would have used and releases without counting it. The edge count comes on top, so there are at most six counts, which take 2.17 µs.

## Edge codes

The second count at an edge code is meant to run with vctrl held at the window edge on the target's side (the fast end at code 0, the slow end at code 31). The analog hook for that does not exist yet, so the second count is taken at mid window and repeats the first. A band that truly misses the target is flagged correctly. A band that reaches the target only away from mid window (N = 16 at the fast corner, N = 31 at the slow corner) is flagged falsely until the hook lands. edge_count is there to drive the hook. The hook will also need a settling time for C1 before the gate opens, which the two load cycles do not give.

## Pump scale table

s = 12 + round(10 · code / 31), from 12 at code 0 to 22 at code 31.

| code | s |
|---|---|
| 0 to 1 | 12 |
| 2 to 4 | 13 |
| 5 to 7 | 14 |
| 8 to 10 | 15 |
| 11 to 13 | 16 |
| 14 to 17 | 17 |
| 18 to 20 | 18 |
| 21 to 23 | 19 |
| 24 to 26 | 20 |
| 27 to 29 | 21 |
| 30 to 31 | 22 |

Note that with α near 12 and code 0 near 4.2 GHz, the range 1.6 to 3.1 GHz falls on codes 4 to 20, where this table gives s = 13 to 18. A table for a constant loop bandwidth would be proportional to α + code and run from about 12 at 3.1 GHz to 22 at 1.6 GHz. The table will be refitted once the ring bench gives α and Kvco per band.

## Verification

tests/calibration_tb.sv is a self-checking bench, built by tests/test_logic.py with Verilator (`--binary --timing`) and with Icarus (`-g2012`). It models the counter on the falling clock edge. A partial count stands in {borrow, q} until one cycle after the gate closes, and the preset appears one cycle after load, so a read one cycle early or late takes a wrong residue. Every case checks the gate width, two load cycles ahead of each gate, no load during the gate, no band change inside the gate, hold, force2 and p before and after release, and no activity for 40 cycles after release.

| case | expected | result |
|---|---|---|
| N = 20, code 15, M = 79 (R = 1) | residue 1, code 14 | pass |
| N = 20, code 15, M = 80 (R = 0) | release at code 15 after one count | pass |
| N = 20, code 15, M = 81 (R = −1) | residue −1, code 16 | pass |
| N = 20, code 15, M = 210 (R = −130) | residue −130, code 31 | pass |
| N = 16, code 15, M = 79 (q = 241 with borrow) | residue −15, code 21 | pass |
| f0 = 3.0 GHz, N = 31, from code 15 | unreachable, code 0 | pass |
| f0 = 6.0 GHz, N = 16, from code 15 | unreachable, code 31 | pass |
| N = 31 at code 0, R = 3 then −2 | reachable, code 0 | pass |
| N = 16 at code 31, R = −2 then 2 | reachable, code 31 | pass |
| reset inside a gate | reset outputs, new start code | pass |
| band law sweep | kept band within step/2 + 25 MHz of N × 100 MHz, at most 5 counts | pass, 240 cases |

The sweep runs N = 16 to 31 from codes 0, 15 and 31 against f(code) = f0/(1 + code/α_true), with a count phase that changes from count to count. The design keeps α = 12.

| f0 (GHz) | α_true | counts per case | mean counts | worst margin to step/2 + 25 MHz (MHz) |
|---|---|---|---|---|
| 4.2 | 12.0 | 2 to 3 | 2.6 | −11.3 |
| 4.2 | 10.5 | 2 to 5 | 3.2 | −18.6 |
| 4.2 | 13.5 | 1 to 4 | 2.9 | −23.5 |
| 3.5 | 12.0 | 2 to 3 | 2.7 | −13.0 |
| 4.8 | 12.0 | 2 to 3 | 2.6 | −13.6 |

A negative margin means the kept band is inside the bound. Both simulators print cases = 251, failures = 0, most_measurements = 5 and worst_margin_mhz = −11.3. The false edge flag of the preceding section has no case yet, because the band law has no vctrl in it.
