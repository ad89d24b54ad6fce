# Logic bench

The logic bench closes the logic's loops around the phase-domain model. benches/logic_bench.py builds blequa_logic with Icarus under cocotb and runs the scenarios of tests/logic/scenarios.py. Each scenario steps the RTL and a model.plant.Plant together, one reference period a step: the outputs that the logic's flops took on edge k drive the plant for period k, the plant's q and borrow are set before edge k + 1, and its window one edge later, as the plant's timing asks. The plant's slip reaches the logic's slip input in the same way as window. A write of N also sets the plant's ratio, since the counter's preset and the divider follow the register, and a reset sets it back to 20. Every cycle checks that the logic's n output, the counter preset, equals that ratio. The bench then runs the reset test and prints its figures. `signoff sim signoff/blequa.toml logic --corner typ` runs it as signoff does.

The typical corner is LoopParams.from_law with the ring bench at typical (α = 9.88, code 0 at 4.42 GHz at 0.6 V), an 18% span, a gain falling with vctrl, the filter and pump of the model bench at typical (R1 14.3 kΩ, C1 25.3 pF, 1.23 pF on vctrl) and the planned PFD (TYPICAL in tests/logic/harness.py). `--params FILE` takes a LoopParams file instead, and the RTL is built with GAIN_RISING from the file's gain sign.

## Checks

Every scenario checks every cycle, against a model of the sequence written from the architecture's numbers (20 cycles of start-up, 16 quiet comparisons for lock, 16 slips among the last 32 comparisons since lock for a loss, 400 cycles of lock timeout, a restart on every write of N):

- hold and lock equal the model's, the lock detector's slip count equals the model's, every output is known, and lock is never set with hold high;
- force2 equals hold, p is 0 while held and N − 16 once released, and s is the pump table's entry at band;
- every calibration starts on the edge the model expects, load is high at least 2 cycles before each gate, the gate lasts 32 cycles unless a restart cuts it, and band holds still from one edge before the gate to its end;
- the edge hold comes only with hold and only at code 0 or 31, on the target's side, at least 10 cycles before its gate opens;
- at release the kept code was counted, there were at most 5 counts and one edge count, and measurements equals the gates seen;
- bypass equals the model's start-up state and is high only while hold is high, stays high for the first 20 edges after every reset or restart, and falls exactly on the 20th.

Where a scenario judges a calibration, the kept band must lie within step/2 + 25 MHz of the target on the plant's law at 0.6 V. Beyond the mid-window range it must be the end code with one edge count, flagged when no band reaches the target at the window edge and not flagged when one does. A target within 30 MHz of a window edge is not judged on the flag.

## Scenarios

| scenario | cases | what it does |
|---|---|---|
| lock_from_reset | 16 | N = 16 to 31 from reset, start band 15: the band, lock within 5 µs of reset release, lock kept for 1 µs with the ring within 0.1% of N × 100 MHz |
| start_band | 4 | the same from code 0 (N = 20, 31) and code 31 (N = 16, 24) |
| band_law | 12 | laws with α of 0.6, 0.8, 1.2 and 1.4 times the register, N = 16 from code 0, 24 from 15 and 31 from 31 |
| alpha_register | 1 | the register at 0.75 of the law's α, N = 29 from code 31 |
| pull_in | 2 | manual band one code above and one below the best, locking from above and from below |
| manual_band | 1 | the best band written as manual, lock without a count |
| unreachable | 2 | no band reaches the target, above (N = 31, code 0 at 2.6 GHz) and below (N = 16, code 31 at 2.06 GHz): the flag, no lock, and a new calibration after each lock timeout |
| edge_reach | 2 | targets reached only between mid window and its edge (N = 31 and 16): no flag and lock |
| ratio_before_lock | 1 | N written 5 cycles after release, before lock: lock at the new N |
| ratio_in_lock | 1 | N written in lock: lock falls, lock at the new N |
| ratio_in_count | 1 | N written inside the second gate: the count is cut, lock at the new N |
| reset_in_count | 1 | reset asserted inside a gate: lock within 5 µs of the second release |
| loss_and_recovery | 4 | in lock at N = 31, the ring forced four codes off the kept one on either side of the target, with the fast and the slow thresholds: restart, new calibration, lock again on the same code |
| phase_step | 6 | reference phase steps of ±0.5, ±2 and ±5 ns in lock at N = 26, fc = 2.5 MHz, with the fast thresholds: lock kept, no restart |
| slip_count | 7 | slips injected in lock at N = 23, bunched, spread, in two bursts and steady, with at most 15 or with 16 in a span of 32: a restart on the edge after the 16th, else none |
| lock_timeout | 1 | a manual band that can't reach the target: a restart exactly 400 cycles after every release |
| wide_before_lock | 2 | one reference edge 2 ns early and late while lock is counting: no lock until 16 quiet comparisons after it |
| wide_in_lock | 8 | in lock, one edge 2 ns early and late, and 3 and 4 edges 0.6 ns off: wide comparisons and no restart; with the fast thresholds the 2 ns edge is also one slip that the detector counts |
| bypass_restart | 1 | from reset, then a write of N in lock, then 16 slips: each of the three start-ups opens the bypass after its full 20 edges, with the first gate 2 edges later |
| registers | 1 | reset values, write and read back of every writable register, the pump entry and trims on the outputs, status and residue |

The phase_step and loss_and_recovery cases take the typical ring with the planned filter (R1 8.5 kΩ, C1 50 pF) and the pump unit scaled so that the model's loop gain crosses at 2.5 MHz at the lock point. The fast thresholds are 130 ps for the fine window and 1.7 ns for slip, the slow ones 290 ps and 3.3 ns. Their figures are in logic-loss-of-lock.md.

A lock_time test in the same file runs only for the lock-time entry below and is not one of the cases.

## Reset test

tests/logic/reset_tb.sv holds blequa_logic and the d_cosim wrapper in Icarus with every input unknown while reset is asserted, checks every output bit at the reset edge and three cycles later, then releases reset with known inputs and checks again on each of 400 cycles. unknown_outputs is the number of unknown output bits found. tests/test_logic.py checks that it reads 0 on the design and finds the bits of a counter whose reset assignment was removed.

## Preset test

tests/logic/preset_tb.sv holds blequa_logic alone, as a chip integrates it. N is written only through the register port, and a counter model takes its preset only from the logic's n output, while load is high. An n that changes while load is low marks the model's count corrupt until the next load, as it would corrupt the transistor counter's. A ring law (that of tests/calibration_tb.sv) gives the counts. The bench checks that every gate opens on a load that took the register's N, that every write of N raises hold on the next edge, and that the band kept at each release is the code whose count lies nearest 4N. Its three releases are N = 25 from reset with start band 3, N = 30 written after release, and N = 24 written inside an open gate of the calibration that the lock timeout restarts. tests/test_logic.py runs it in Icarus with both gain signs and in Verilator; each run prints its gates, releases and failures.

## Figures

| figure | value | limit |
|---|---|---|
| logic.failures | 0 | at most 0 |
| logic.cases | 74 | at least 40 |
| logic.unknown_outputs | 0 | at most 0 |
| lock_time_us, worst of lock_from_reset | 2.095 | |
| cpu_s | 20.2 | |

From the model (the plant with the synthetic typical law, not measured parameters), `signoff sim signoff/blequa.toml logic --corner typ` on commit f397385. Commit 09a00c0, with 73 cases and no bypass, gave the same failures, unknown outputs and lock time, and cpu_s of 14.87. On commit 6aa386f, with 55 cases and an earlier typical law, the same command gave 0 failures, a lock time of 1.985 µs and cpu_s of 28.4 s, which varied from 25 to 36 s between runs of that commit on a shared machine.

## Lock time

`python3 benches/logic_bench.py lock-time --params FILE` runs N = 16 to 31 from reset release with the corner's parameters, with the write of N on the first edge, and prints each N's time from reset release to the lock flag and lock_time_us, the worst. It fails when any N does not lock or any check of the bench fails. With the typical law above written to a file by LoopParams.save it printed lock_time_us = 1.985 and cpu_s = 12.5 on commit 6aa386f (model):

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| µs | 1.43 | 1.59 | 1.11 | 1.91 | 1.64 | 1.80 | 1.65 | 1.99 | 1.32 | 1.87 | 1.96 | 1.66 | 1.83 | 1.91 | 1.67 | 1.84 |

These times have no edge count, since every typical target lies inside the mid-window range. The band-law scenarios, with up to 5 counts, locked within 2.62 µs of reset release, and the two edge_reach scenarios, with an edge count, within 2.0 µs.

## Fault

tests/faults/logic_lock_count_kept.patch is a planted bug for signoff's fault check: the lock detector keeps its count of quiet comparisons across a wide one. On a copy of commit 09a00c0 with it applied, the same command printed failures = 408 in 32 of 73 cases, most of them hold, lock and slip counts that differ from the sequence model's, so logic_bench misses. On commit 6aa386f it printed failures = 128. signoff's own fault check was not run here.

With the pump table of the switched-slice ring (s = 21 to 23) and the earlier planned filter (C1 12.5 pF, 0.4 pF on vctrl) in its typical law, the clean-clone run of commit 5446c97 failed the six wide_in_lock cases twelve times: after one to four displaced comparisons the window stayed high for four or more cycles, because the loop then had about twice the gain that the table was set for. The typical law now takes the model bench's filter and pump at typ, and the bench gives 0 failures of 55 cases (run by hand with `python3 benches/logic_bench.py`).
