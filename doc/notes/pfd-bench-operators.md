# Comparison operators in the bench's control block

The first version of the bench compared values with `<` and `>` inside `let` lines. ngspice reads those characters as output redirection in a control block, so `let bit = value > half` assigned the raw voltage and wrote a file named half, and the window figures came out as voltages. The control block now uses `lt`, `gt`, `eq` and `ne` only, and the meas lines send their own printout to /dev/null so that only the bench's figures appear.
