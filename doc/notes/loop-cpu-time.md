# Loop deck CPU time

The first 20 ns of the whole transistor loop took 130 s of CPU at typical, 6.5 s for each simulated nanosecond, on a machine shared with other runs. The load of the PSP instances dominates: a chain of 200 kit-inverter transistors cost 13 us per instance and iteration, and the loop holds about 830 of them (456 in the counter, 137 in the divider's CMOS parts, 107 in the pump). A calibrating run needs about 2.5 us (three counts of 36 reference cycles, then pull-in), so the full run takes about 4.5 hours of CPU.

XSPICE lowers trtol to 1 as soon as a d_cosim or bridge instance is present, which tripled the time points of the settling run. The loop decks set xtrtol=7, the analog default, so the time step is chosen as in a plain transistor deck.

Because the full run is far beyond 30 minutes a corner, CI runs the specification's two-run form at every corner (benches/loop.py settle and benches/loop.py transistors, the `loop` and `loop_transistors` benches) and `make lock` keeps the full run at typical.

## Settling run under gear

Under gear the settling run takes 2000 to 2200 CPU s a corner, and the loop corners end the specification rows of CI. The resolved segment is not where that goes. Two variants of the loop bench of a16e94f ran at every corner, six runs side by side (`--charge-tolerance=1e-16`, and `--resolved-before-step=0.2e-6` with the segment at 1e-17 C for 0.2 µs before the step in place of 0.4 µs):

| corner | variant | lock error before the step (ps) | at the end (ps) | model error (%) | lock kept | settle CPU s |
|---|---|---|---|---|---|---|
| typ | 1e-16 C | 9.29 | 22.18 | 1.98 | 1 | 2069 |
| slow | 1e-16 C | 27.35 | 46.04 | 2.42 | 1 | 2219 |
| fast | 1e-16 C | 2.42 | 16.73 | 2.14 | 1 | 2202 |
| typ | 0.2 µs | 9.39 | 22.32 | 2.13 | 1 | 2178 |
| slow | 0.2 µs | 27.60 | 45.99 | 2.48 | 1 | 2356 |
| fast | 0.2 µs | 2.33 | 17.03 | 2.16 | 1 | 2343 |

Both read the figures of the bench as it stands (9.2, 27.6 and 2.3 ps before the step, 22.3, 46.0 and 17.0 ps at the end, loop-settle-steps.md) within 0.5 ps, and neither costs less. In lock the run takes its time points from the detector's edges whatever the tolerance, so its CPU time follows the simulated time (about 550 CPU s a microsecond at typ), and the calibration, the 2 µs wait before the step and the 0.5 µs after it are all needed. The bench keeps 1e-17 C and 0.4 µs.

The ring stand-in gave f/8 through a DAC bridge, so every edge of a 250 MHz clock placed analog time points, although f/8 clocks only the behavioural counter. f/8 is now a digital node from the stand-in's oscillator into the counter's flops (counter_core, with counter_model keeping its analog clock for the other decks). The settling deck of the 1e-16 C run at typ, run to 1.6 µs both ways outside CI: 39,024 time points and 725.8 s of analysis with the analog f/8, 36,201 and 670.3 s with the digital one (8% less, and 8% fewer points in lock), with the same band (16) and release 4.6 ps apart.
