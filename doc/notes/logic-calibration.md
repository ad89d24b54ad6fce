# Logic

The logic runs on the 100 MHz reference with an asynchronous active-low reset. It starts the loop, chooses the ring's bank code, releases the loop and watches lock. It is written in SystemVerilog and is lint-clean under `verilator --lint-only -Wall`.

| module | file | function |
|---|---|---|
| blequa_logic | logic/blequa_logic.sv | top of the logic, with the register port |
| sequencer | logic/sequencer.sv | start-up, release, restarts and the lock timeout |
| calibration | logic/calibration.sv | counts, the fold and the edge count |
| lock_detector | logic/lock_detector.sv | lock and loss of lock from the PFD's window |
| registers | logic/registers.sv | register block (logic-registers.md) |
| loop_logic | logic/loop_logic.sv | d_cosim wrapper for the loop decks (logic-cosim.md) |

## Ports of blequa_logic

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | reference clock |
| rst_n | in | 1 | asynchronous reset, active low |
| write, address, write_data | in | 1, 6, 16 | register port, written on the rising edge |
| read_data | out | 16 | register at address, one cycle after the address |
| q, borrow | in | 8, 1 | counter outputs |
| window | in | 1 | PFD's latched window, one comparison a cycle |
| band | out | 5 | bank code |
| s | out | 5 | pump scale, from the pump table at band |
| p | out | 4 | divider program, 0 while held, N − 16 once released |
| force2, hold | out | 1 | high from reset until release |
| edge_hold, edge_high | out | 1 | filter's edge hold and its side, the filter's `edge` and `high` |
| n | out | 5 | N from the register, the counter's preset[6:2] (preset[1:0] tied low) |
| load, gate | out | 1 | counter preset and enable |
| duty_i, duty_q, skew_q | out | 5 | trim registers |
| lock, unreachable, busy | out | 1 | status |
| residue | out | 9 | last residue R, two's complement |
| measurements, band_moves | out | 3, 5 | counts and band changes of the current calibration |

## Parameters

| parameter | default | meaning |
|---|---|---|
| GAIN_RISING | 1 | the ring's frequency rises with vctrl (today's ring) |
| ALPHA_RESET | 158 | reset value of the α register in sixteenths, 9.88 from the ring bench at typical |
| STARTUP_CYCLES | 20 | cycles from reset release or a restart to the first count |
| EDGE_SETTLE | 10 | extra load cycles while vctrl moves to the window edge |
| LOCK_TIMEOUT | 400 | cycles from release without lock before a restart (4 µs) |

## Sequence

In reset, hold and force2 are high, vctrl is held at mid window (0.6 V) and the cells 0 to 2 divide by 2. band follows the BAND register (code 15 after reset). The sequencer waits 20 cycles for the bias and the hold level and then starts the calibration. Every count presets the counter to 4N, opens the gate for 32 cycles and reads {borrow, q} two cycles after the gate closes. load rises on the reading edge for the next count, and the band moves one edge later, one cycle before the gate opens.

| edge of a count | action |
|---|---|
| 0 | load rises (the counter presets on its own clock) |
| 1 | band takes the new code, except on the first count |
| 2 | load falls, gate rises |
| 34 | gate falls |
| 36 | {borrow, q} is read into residue, load rises for the next count |
| 37 | the fold moves band, or the loop is released |

The loop is released on the edge that ends the last fold: hold, force2 and the edge hold fall together and p takes N − 16. A manual band (BAND bit 8) skips the counts and is released two edges after the start.

After release the lock detector samples window on every edge. Lock is set after 16 consecutive samples with window low, and any sample with window high starts the 16 again. Once lock is set, 4 consecutive samples with window high are a loss of lock. The sequencer restarts (hold high, start-up wait, a new calibration) on a loss of lock, on every write of N in any state, and when lock is not set within 400 cycles of release. lock falls on the restart edge itself. unreachable is cleared by a write of N and otherwise keeps the result of the last calibration.

## Residue

R = 4N − M, where M is the number of f/8 edges in the gate, and one count is 25 MHz at the ring. {borrow, q} is read as a 9-bit two's complement number, so a set borrow gives R = q − 256. M never exceeds 4N + 256, so the counter wraps at most once. A positive R means the ring is slow.

## Search

The bank is close to linear in period, T(code) ∝ α + code, so the code that meets the target is

  code' = code − (α + code) · R / (4N).

The step is the rounded value, at least one code when R ≠ 0 and at most 31. The ratio (α + code)/(4N) is formed in Q12 by a restoring divider, one step a cycle, while the gate is open, so the fold after the count needs one 13 × 9 multiplication.

α is the register's until two counts are known. From then on the divider first computes α from the last two counts, α = (M_b c_b − M_a c_a)/(M_a − M_b), and limits it to 0.5 to 1.5 times the register. It does this during the next gate, so the fold after the third count is the first to use the slope, and every count still takes 36 cycles. Note that with the exact band law this α makes the fold land on the target from any counted code.

The counted codes with R < 0 (fast) and R > 0 (slow) that lie closest to the target form a bracket, and the next code is always strictly between them, so no code is counted twice and the kept code is always a counted one. After each count the first matching row applies.

| condition | action |
|---|---|
| this was the edge count | release at this code, unreachable set when R ≠ 0 and has the sign of the first count |
| R = 0 | release at this code |
| code 0 with R > 0, or code 31 with R < 0 | edge count at the same code |
| the bracket's codes are adjacent | release at the code of smaller \|R\|, this one on a tie |
| 5 counts made | release at the bracket code of smaller \|R\| |
| the fold lands outside a two-sided bracket | next code in the middle of the bracket |
| otherwise | next code from the fold, kept inside the bracket |

Since each residue is off by less than one count, keeping the smaller |R| of two adjacent codes leaves the kept band within step/2 + 25 MHz of the target, and R = 0 leaves it within 25 MHz. The release after 5 counts without an adjacent bracket is a fallback that no case of the fold bench, nor of its wider sweep below, reached (checked once with a print in a copy of the module).

## Edge count

At code 0 with R > 0, or code 31 with R < 0, the target may still lie between mid window and the window edge (DR-4). The logic then raises edge_hold with edge_high on the target's side: the fast edge at code 0 and the slow edge at code 31, which is 0.9 V and 0.3 V respectively when GAIN_RISING is 1 and the other way round when it is 0. load stays high for EDGE_SETTLE more cycles while the filter moves vctrl, and the count then runs as any other. unreachable is set only if the sign stays. The edge count comes on top of the 5 counts.

## Timing

A count takes 36 cycles and the edge count 46. From reset release the first count starts after 20 cycles, so 5 counts and an edge count release after at most 20 + 5 × 36 + 46 + 1 = 247 cycles (2.47 µs), against 0.2 µs plus 2.2 µs in the lock-time budget. The 100 ns of edge settling are the difference. Without an edge count the release comes at most 201 cycles after reset release.

## Pump table

s = 12 + round(10 · code / 31), from 12 at code 0 to 22 at code 31, is the reset content of the PUMP registers (logic-registers.md).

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

The table will be rewritten once the model reports the scale that holds the bandwidth at each band.

## Verification

### Fold bench

tests/calibration_tb.sv drives the calibration module alone against a counter model and a band law, f(code) = f0 α_law/(α_law + code), with a count phase that changes from count to count. At the window edge the law runs 9% faster or slower. tests/test_logic.py builds it with Verilator (`--binary --timing`) and with Icarus (`-g2012`), for both values of GAIN_RISING. Every case checks the gate width, two load cycles ahead of each gate, no load in the gate, no band change in the gate, at least EDGE_SETTLE cycles of edge hold before the edge count's gate, the edge's side, that the kept code was counted, and no activity for 40 cycles after release.

| case | expected |
|---|---|
| N = 20 from code 15, M = 79, 80, 81, 210 | R = 1, 0, −1, −130; code 14, release at 15, code 16, code 31 |
| N = 16 from code 15, M = 79 (q = 241 with borrow) | R = −15, code 21 |
| f0 = 2.7 GHz, N = 31 | unreachable, code 0 |
| f0 = 8.0 GHz, N = 16 | unreachable, code 31 |
| f0 = 2.95 GHz, N = 31 (reached towards 0.9 V) | not flagged, code 0 |
| f0 = 7.2 GHz, N = 16 (reached towards 0.3 V) | not flagged, code 31 |
| restart inside a gate | outputs idle, a new calibration from the new start code |
| manual band | released at the register's band without a count |
| α_law = 0.6, 0.8, 1.0, 1.2 and 1.4 times the register, f0 = 3.6, 4.7 and 5.6 GHz, N = 16 to 31, start codes 0, 15 and 31 | within step/2 + 25 MHz in at most 5 counts, or the end code with the flag as the edge reach says |
| the same at α_law = α, f0 = 4.7 GHz, with the first codes stepping the period by two thirds of the last (the transistor ring's bend) | as above |

On commit e010fc3 both simulators and both gain signs print cases = 779, failures = 0, most_measurements = 5, most_cycles = 181 and worst_margin_mhz = −9.7, with 3.43 counts on average over the law cases. A wider sweep of the same bench was run once by hand on a modified copy that is not kept: α_law from 0.6 to 1.4 in steps of 0.1, f0 from 3.2 to 5.9 GHz, the bend at 0, half and full, and every third start code, 33,275 cases with no failure and at most 5 counts.

### Logic bench

The logic bench (`logic`, benches/logic_bench.py) runs blequa_logic under cocotb and Icarus in a closed loop with the model's time-step plant (model/plant.py), one reference period a step, and then the reset test. Its figures and its cases are in logic-bench.md.
