# Whole-loop abort at a CML cell of the divider

`make lock` on commit 051cc84 stopped at 1.30 us with "timestep too small" at `xtop.xdiv.xcell2.xq38` (the clock transistor of the hold pair in the swallow latch of cell 2), after "the temperature limiting function received NaN", while vctrl sat at 0.03 V. The ten-cycle transistor run had stopped the same way at 134 ns under trap (loop-transistor-run-trap.md).

## Cause

The Newton iteration breaks down at a clock crossing of a CML 2/3 cell when the time step is too long. An iteration sends the solution to non-finite values, and ngspice cannot recover from them however far it cuts the step. The device named in the message is not where the trouble starts. The NaN is in the whole solution, and the first npn13G2 with self-heating that checks its thermal node reports it. That is xq38 of cell 2, the last npn13G2 in the netlist. Turning self-heating off in that device moved the report to xq37, turning it off in every CML cell moved it to the divider buffer's cascode, and turning it off everywhere moved it to a ring follower and removed the NaN message, with the run still stopping at the same instant.

vctrl and the loop's state play no part. The failure was reproduced without any loop:

| deck | largest step | method | result |
|---|---|---|---|
| divider bench, typ, 5.43 GHz, 94 ns | T/12 = 15.3 ps | trap | stops at 43.8 ns, same message |
| same | 12 ps | trap | stops at 51.0 ns |
| same | 10 ps | trap | runs to the end |
| same | T/12 | gear | runs to the end |
| cells 0 and 1 alone, ideal 5.43 GHz clock, from an operating point, 150 ns | 18.4, 15.3, 13.2 ps | trap | stop at 0.2, 2.8, 4.3 ns |
| same | 11.5 ps | trap | runs to the end |
| same | 18.4, 15.3 ps | gear | stop at 3.0, 1.0 ns |
| same | 13.2, 11.5 ps | gear | run to the end |
| cells 0 to 2 alone, same clock, 1 us | 10 ps | trap and gear | run to the end |
| whole loop on transistors (benches/loop.py's preset start, dev copy), band 16, N = 20, vctrl preset to 0.05 V and pushed below 0.1 V by the detector for 260 ns | 10 ps | trap | runs 300 ns |
| same | 15 ps | trap | stops at 9.3 ns, same message |
| same | 12 ps | trap | stops at 33.3 ns |
| same | 12 ps | gear | stops at 86.6 ns |

These runs were made outside CI with development decks that are not kept, on the circuits of commit 7b44109, which this work leaves unchanged. All are at typ on the schematic.

In the two-cell deck the breakdown needs either the npn13G2 self-heating or a PSP device in the cells. With every MOS of the cells replaced by ideal current sources and self-heating off, no step length failed. With self-heating on and no MOS, or with any one group of the cells' hv units in place (latch tails, follower units, or only the ref unit) and self-heating off, it failed. A run of the two cells with 0.5 ps steps showed nothing above 30 GHz within 40 dB of the clock, so there is no physical oscillation behind it. Two circuit suspects were ruled out. The clock transistors reach up to 0.19 V of forward Vbc when the reference wins a single-ended data stage, but a 0.2 V level shift in the clock followers removed that forward bias and the bench still stopped at T/12. 100 Ohm of emitter degeneration in every clock pair did not help either.

The failure is therefore a matter of the step length at the cells' clock edges, which are about 20 ps long at every ring frequency. The full run used trap with a 10 ps largest step, close to the onset, and ran for microseconds, so one crossing was bound to fail sooner or later.

## Fix

The fix is in the deck, and the circuit is unchanged. Every deck that holds the CML cells must keep its largest step well below the onset near 11.5 ps:

- the divider bench uses a twenty-fifth of the input period and at most 8 ps;
- the whole-loop run of `make lock` (benches/loop.py, mode full) runs with a largest step of 5 ps, which roughly doubles its CPU time;
- the ten-cycle transistor run (mode transistors) runs gear with a largest step of 10 ps for about 100 ns, below the onset seen in the whole loop.

Gear alone is not a fix, as it moves the onset by only 2 to 3 ps.
