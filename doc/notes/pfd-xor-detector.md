# Window detector on an xor was too slow to trip

The first window detector formed up xor dn with an xor2_1, delayed it through a dlygate4sd2_1 and fed both into an and2_1 whose output clocked a set flop. It read an error of 300 ps as low at typical, and 400 ps as low at the slow corner, where it must read high.

The xor output was about 45 ps narrower than the error, because its rising delay from the B input is longer than its falling delay from A. The and2 then needed the delayed and direct pulses to overlap by more than 70 ps before its output reached the flop's threshold (a 66 ps overlap gave 55 mV), so the threshold was the delay cell plus about 125 ps, and it scaled with the corner.

The xor and the and were removed. The first edge of a comparison (or2 of up and dn) is delayed and samples the nand of up and dn in a flop, which asks directly whether the second edge has arrived. The sampling flop adds almost nothing to the delay, and the threshold fell to the delay of the chain.
