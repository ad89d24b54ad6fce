# Divider bench measurement faults

The first bench wired its load inverters (a PFD flop clock on fb, eight counter clocks on f8) with the input and output swapped, because the kit cell's port order is Y A VDD VSS. The nine inverters drove fb and f8 from floating inputs, fb stuck near 0.1 V and every fb measure failed. The loads now take fb and f8 on their A pins.

The ratio was first counted as the input edges that follow two fb edges. When an fb edge fell within a fraction of a picosecond of an input edge, one count picked that edge and the other the next one, and N = 31 read as 29.996. The ratio is now the fb period divided by the input period.

With the supplies ramping from zero, the input period measured from 10 ns to 26 ns came out 0.26% short because the buffer was still settling, and every ratio read 0.3% high. The input period is now measured after 50 ns, in the same window as the fb edges.
