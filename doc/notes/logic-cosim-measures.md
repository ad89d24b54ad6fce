# Demo deck measure failures

## Result vectors named like nodes

The first demo deck set each result to -1 before its measure, as in `let gate = -1`, to catch a failed measure. The trig and targ measures on gate and load then failed with "out of interval". The new vector gate replaced the node voltage v(gate) in the plot. Results now have names of their own (gate_width, load_width, hold_level).

## Comparison in a let

`let failed = (x < 0) + ...` in the control section failed with "No such file or directory", and the vector was not made. ngspice took `<` as an input redirection. The deck uses `lt` and `gt`.
