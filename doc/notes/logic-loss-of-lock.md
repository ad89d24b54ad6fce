# Loss of lock

The lock detector (logic/lock_detector.sv) sets lock after 16 consecutive comparisons with the fine window low. Once lock is set, every comparison shifts the PFD's slip sample into a 32-bit history, and a running count holds the slips in it. Loss of lock is flagged on the edge whose sample brings the count to 16, and the sequencer restarts calibration on the next edge, which also clears lock. The history and the count are cleared with the detector, that is in reset, while the loop is held and on every restart, so slips before lock are never counted. A high fine window after lock clears the count of quiet comparisons but not lock.

| parameter | value |
|---|---|
| LOCK_CYCLES | 16 quiet comparisons |
| SLIP_SPAN | 32 comparisons |
| LOSS_SLIPS | 16 slips |

The PFD sets slip when up XOR dn outlasts a coarse threshold near a quarter of the reference period, 1.7 to 3.3 ns over corners, and the fine window at 130 to 290 ps. The plant (model/plant.py) gives both, slip at the parameter slip_threshold_s (2.5 ns by default), and the logic bench drives the logic's slip input from it with the same one-edge delay as window.

## Why the fine window can't judge loss

A reference phase step decays in two parts, a fast one with τ ≈ 1/(2π fc) and a tail of about fz/(fc − fz) of the step, 13 to 18% with the planned filter, which decays with the filter zero's 430 ns. A step of a few nanoseconds therefore keeps the error above the fine threshold for tens of comparisons while the loop is still locked. The first rule, four wide comparisons in a row, restarted calibration on a 200 ps step (R4-1), and 24 wide among 32 still tripped on steps that the loop rides through (R4-5). The coarse threshold is passed only in the fast part of the response, whereas a loop that has lost frequency slips phase and passes it in most comparisons.

## Bench results

The scenarios below run in the logic bench (doc/notes/logic-bench.md) on commit 09a00c0 with `signoff sim signoff/blequa.toml logic --corner typ`, which printed failures = 0 and cases = 73. The step and loss scenarios take the bench's typical ring with the planned filter (R1 8.5 kΩ, C1 50 pF, its zero at 425 ns) and the pump unit scaled so that the model's loop gain crosses at 2.5 MHz at the lock point.

With the fast corner's thresholds (fine 130 ps, coarse 1.7 ns), reference phase steps in lock at N = 26 gave these counts over the 200 comparisons after the step. No step restarted calibration or cleared lock.

| step | fine window high, most in 32 | fine window high, in all | slips, most in 32 | restart |
|---|---|---|---|---|
| +0.5 ns | 7 | 7 | 0 | no |
| −0.5 ns | 8 | 8 | 0 | no |
| +2 ns | 32 | 44 | 2 | no |
| −2 ns | 32 | 43 | 2 | no |
| +5 ns | 32 | 80 | 6 | no |
| −5 ns | 32 | 79 | 6 | no |

A ±2 ns step keeps the fine window high through a whole span of 32, so any count of wide comparisons short of 32 would trip on it. The ±5 ns steps leave 6 slips, within the at most 7 of 32 that the architecture gives.

For the loss cases, the ring was forced onto a code four away from the kept code 4 at N = 31, where no vctrl within the pump's range reaches 3.1 GHz, until the logic held vctrl again. Every case restarted calibration, kept code 4 again and locked.

| forced code | thresholds | comparisons from the force to the edge that found the loss | fine window high among them | restart |
|---|---|---|---|---|
| 0 | fast, 130 ps and 1.7 ns | 19 | 17 | yes |
| 0 | slow, 290 ps and 3.3 ns | 24 | 22 | yes |
| 8 | fast | 18 | 16 | yes |
| 8 | slow | 21 | 19 | yes |

Injected slips in lock at N = 23, each with the window high, checked the count itself. Where a span of 32 held 16 slips, the restart came on the edge after the 16th, and the loop locked again.

| pattern | most slips in 32 | restart |
|---|---|---|
| 15 in a row | 15 | no |
| 16 in a row | 16 | yes |
| 15 on alternate comparisons | 15 | no |
| 16 on alternate comparisons | 16 | yes |
| 8, a gap of 17, 8 | 15 | no |
| 8, a gap of 16, 8 | 16 | yes |
| 15 in every 32, for 192 comparisons | 15 | no |

The co-simulation deck (benches/logic_cosim.sp) gives the logic 15 slips in lock and, after a gap, 16 more. Lock is kept after the first burst, and the restart comes at 3965.25 ns, one edge after the 16th slip.

On a copy of commit 09a00c0 with tests/faults/logic_lock_count_kept.patch applied, the same command printed failures = 408 with cases = 73, so the logic_bench row misses.

## Failures met

On the commit that brought the new detector, tests/test_logic.py failed its reset test, because Icarus warned that loop_logic's input port expects 24 bits where the reset test gave 22. tests/test_logic_cosim.py failed as well. ngspice warned of mismatched XSPICE and co-simulator input counts (22/24), and the deck's first count never started, so five measures failed. The reset test and the deck now give the 24-bit vector {manual, slip, window, borrow, q, n, start_band, rst_n, clk}. benches/loop.py still lists the 22 inputs of the old vector for its d_cosim instance.
