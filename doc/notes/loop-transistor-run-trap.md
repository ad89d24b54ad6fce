# Transistor run stopped under trap integration

The ten-cycle transistor run of the two-run form stopped at 134 ns with "timestep too small" on an npn13G2 of the divider's cell 2 (the swallow latch's hold pair), with trap integration and a 10 ps maximum step. The same deck ran to its end under gear integration, with the same step, in about the same CPU time.

Trap is kept for the settling run, where nothing failed, and gear is used for the transistor run. The divider cell's own bench runs under trap.
