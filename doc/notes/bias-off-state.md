# Bias currents and Vce with en low

With en low the first version drew 154 uA from vdd. The gate node of the Vbe/R loop was pulled to ground while the base of its npn13G2 cascode stayed at vdd, so the base-collector junction of that cascode conducted into the pull-down.

In the same version the PTAT cascode had its collector on the mirror gate, which the disable switch holds at vcc. Its emitter floated near 0.5 V, so it saw up to 2.5 V Vce with en low, far above the kit's 1.6 V.

Both cascodes now reach their loads through hv nMOS switches gated by the vcc-level enable, and the gate node pull-down sits on the switch's far side. With en low the cascode collectors float down to about 0.9 V, the largest Vce over the bias bench is 1.14 V (fast corner), and the off current is below 1 nA at typical.
