# Lint and Icarus messages

## Unused bits

`verilator --lint-only -Wall` stopped on two unused bits in the first version: n[4], because the divisor was built from a constant 1 and n[3:0], and bit 11 of the divider's difference. The divisor is now {n, 6'b0}, and the difference is sized to 11 bits, which is enough because it is taken only when the remainder is below twice the divisor.

## Constant selects in always_comb

Icarus 13 printed "sorry: constant selects in always_* processes are not fully supported" for the sign bits of the residues, rounded[4:0] and raised[5], all inside always_comb. The messages are harmless but would bury a real one in the reset test. The fold arithmetic now uses continuous assignments, and Icarus builds the logic without a message.

## Constant selects, again

The search's first always_comb blocks read quotient[10:0], low[4:0], high[4:0] and target[4:0], and Icarus printed the same "sorry: constant selects" messages. Those selects are now continuous assignments (alpha_slope, low_code, high_code, target_code), and tests/test_logic.py fails the Icarus build of the fold bench on any message.
