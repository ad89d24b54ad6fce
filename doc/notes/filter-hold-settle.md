# Filter hold settling

C1 tied to mid rail only through R1 settles with 35 kOhm x 6 pF = 210 ns, about 860 ns to within 10 mV. A second hold switch now ties the C1 node to mid rail directly.

With a divider of two 6 kOhm halves and 8 um / 16 um switches on C1, out took 162 ns at the slow corner to come within 10 mV. The divider was cut to two 3 kOhm halves with wider enable devices and a 12 um / 24 um switch on C1, which gave 96 ns. out then still trailed the C1 node, because the pump's input filter (0.5 pF behind a pseudo-resistor) draws current from out through the out switch. Doubling the out switch to 4 um / 8 um brought settling to 83 ns at slow and 50 to 64 ns at the other corners.
