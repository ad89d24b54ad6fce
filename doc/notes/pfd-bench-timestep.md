# Bench time step

A largest step of 100 ps made the bench run twice as fast but put the overlap 80 ps high at typical (0.867 ns against 0.786 ns with a 5 ps step). 50 ps was still 15 ps off. 20 ps came within 3 ps of the 5 ps result.

With exactly 20 ps the fast corner then stopped with "Timestep too small" at 142.6 ns, and at 202 ns with a larger tstep. In the quiet part of a cycle the steps ran on a 20 ps grid, the same grid as the source corners, and one step ended a rounding error short of a fb corner. The source then asked for a step of 2.5e-23 s. The first guess, the pulse count of the stacked fb sources, was wrong, because a written-out PWL failed the same way at 192 ns. The largest step is now 19.37 ps, which shares no short multiple with the 10 ps grid of the sources, and all three corners and both crossings run.
