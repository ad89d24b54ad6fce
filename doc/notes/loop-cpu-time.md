# Loop deck CPU time

The first 20 ns of the whole transistor loop took 130 s of CPU at typical, 6.5 s for each simulated nanosecond, on a machine shared with other runs. The load of the PSP instances dominates: a chain of 200 kit-inverter transistors cost 13 us per instance and iteration, and the loop holds about 830 of them (456 in the counter, 137 in the divider's CMOS parts, 107 in the pump). A calibrating run needs about 2.5 us (three counts of 36 reference cycles, then pull-in), so the full run takes about 4.5 hours of CPU.

XSPICE lowers trtol to 1 as soon as a d_cosim or bridge instance is present, which tripled the time points of the settling run. The loop decks set xtrtol=7, the analog default, so the time step is chosen as in a plain transistor deck.

Because the full run is far beyond 30 minutes a corner, CI runs the specification's two-run form at every corner (benches/loop.py settle and benches/loop.py transistors, the `loop` and `loop_transistors` benches) and `make lock` keeps the full run at typical.
