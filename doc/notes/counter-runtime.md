# Counter bench: run time far above the plan

The plan gave the counter bench one minute a corner. The first full run at typ took 9 minutes, and the final bench takes 10 to 12 minutes at each corner.

The three cases need about 370 clk periods in all, and at 50 steps a period that is about 24,000 time points with 3.5 Newton iterations each. Nearly all of the time goes into evaluating the PSP devices, about 6 ms an iteration for the 502 devices of the counter (456) and the bench cells around it. The step count is set by the maximum step and not by truncation error, so looser tolerances (reltol up to 1e-2, larger vntol and abstol) changed nothing, and saving fewer vectors did not help either.

A maximum step of a tenth of a period aborted at typ with "Timestep too small" on clk. A 25th of a period saved 17% of the time but moved the ripple delay by 5%, so the bench keeps 50 steps a period. The preset bits were moved from buf_1 cells to 2 kΩ source resistors, which removed 28 devices. The rest of the cost stays, and the CI budget has to carry about 33 CPU minutes for this bench over three corners.

The same cost per device applies inside the transistor loop, where the counter's 456 devices are evaluated at every step of the ring.
