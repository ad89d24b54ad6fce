# Up and dn skewed by 40 ps at zero offset

In the first bench the flop standing in for the logic was clocked from the same inv_1 that drove ref into the PFD. With the window flop inside the PFD also on ref, that inverter carried three clock pins against one on fb, and up rose 40 ps after dn at zero offset. The pump would see this as a static phase error.

The bench now clocks its logic flop from a separate inv_1 on the ref source, as the logic's own clock tree would. Inside the PFD an inv_1 on fb matches the second clock pin on ref. The skew is now 1.4 to 4.1 ps over the corners.
