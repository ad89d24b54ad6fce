# Window threshold below 100 ps with one delay cell

With the sampling detector, a single dlygate4sd1_1 in the threshold path set window for a 100 ps error at typical and fast, and for a -100 ps error at slow. The threshold came out below the 125 ps delay of the cell itself, because the or2 in the clock path and the nand in the data path nearly cancel and the sampling flop still takes a D edge that arrives shortly after its clock.

A dlygate4sd2_1 gave 100 to 150 ps at typical, which scales to about 100 ps at fast. Two dlygate4sd1_1 in series put the threshold at 130 to 150 ps at fast, 170 to 210 ps at typical and 230 to 290 ps at slow, which reads 100 ps low and 400 ps high at every corner with about the same ratio of margin at each end.
