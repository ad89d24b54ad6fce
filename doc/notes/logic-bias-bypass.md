# Bias filter bypass

The sequencer drives `bypass`, which closes the switch across the resistor of the ring's vbt filter (R4-10, R4-11). It is a flop of its own. Reset and every restart (a write of N, loss of lock, the lock timeout) set it, and it is cleared on the edge that ends the start-up count, which is also the edge that starts the calibration and raises load. A restart during start-up reloads the count, so the bypass opens only after a full count from the last reset or restart. The bypass is never high with hold low.

## Timing

S is STARTUP_CYCLES (20 as built). Edges are rising reference edges.

| start | bypass falls | first gate rises |
|---|---|---|
| reset release, edge 1 the first edge after it | edge S (20) | edge S + 2 (22) |
| restart sampled on edge R | edge R + S | edge R + S + 2 |
| loop_logic after reset release, N written on edge 1 and the restart on edge 2 | edge S + 2 (22) | edge S + 4 (24) |

A write of N on edge W is sampled as a restart on edge W + 1. A loss of lock found on the edge that samples the 16th slip restarts on the next edge, and the lock timeout restarts on the edge LOCK_TIMEOUT edges after release. Reset is asynchronous, so from reset release the bypass stays high for more than S − 1 and at most S reference periods, and from a restart for exactly S periods. A manual band has no gate and is released on edge R + S + 1.

## Counts

STARTUP_CYCLES and LOCK_TIMEOUT have defaults only in blequa_logic.sv. The sequencer's parameters have none, and its timer is as wide as the larger count needs. The logic bench reads both counts from blequa_logic.sv. benches/logic_cosim.sp is scripted for 20 cycles and moves every event after each start-up by the difference, through `.param startup_cycles`, which tests/test_logic_cosim.py sets from the RTL. With the count at 35 in a scratch copy of the RTL and of the deck, every figure moved by the expected multiple of 150 ns.

## Wrapper

bypass is bit 0 of loop_logic's outputs, which are now 31 bits wide: {band[4:0], s[4:0], p[3:0], force2, hold, edge_hold, edge_high, load, gate, lock, unreachable, band_moves[4:0], measurements[2:0], bypass}. d_cosim fills a node list from the MSB, so a deck that still lists the earlier 30 output nodes keeps every other output on its node and leaves bypass without one. ngspice then warns of mismatched XSPICE and co-simulator output counts (30/31). The earlier form of benches/logic_cosim.sp, run against the 31-bit library, gave the same figures as before.

## Verification

The logic bench checks in every scenario and on every cycle that bypass equals the sequence model's start-up state and is high only with hold, that it is high for the first S edges after each reset or restart, and that it opens exactly S edges after it. The bypass_restart scenario starts from reset at N = 20, writes N = 27 in lock and then injects 16 slips. Each of its three start-ups opened the bypass after 20 edges and raised the first gate after 22.

| figure | value |
|---|---|
| logic.failures | 0 |
| logic.cases | 74 |
| logic.unknown_outputs | 0 |
| lock_time_us | 2.095 |

These come from `signoff sim signoff/blequa.toml logic --corner typ` on commit 594336e, with the RTL against the model plant and its synthetic typical law. On a copy of that commit with tests/faults/logic_lock_count_kept.patch applied, `python3 benches/logic_bench.py` printed failures = 531 in 33 of 74 cases. signoff's own fault check was not run. Two hand-made variants of the sequencer, one opening the bypass an edge early and one leaving it open on a restart, each failed the bench.
