# Ring bank too small for the bottom band

The first bank used cap_cmim units of 1.4 um x 1.4 um (about 3.2 fF). Code 0 ran at 4.8 GHz at 0.6 V, but code 31 only came down to 2.25 GHz, against at most 1.3 GHz. The off-state switch and varactor capacitance already made up much of the code 0 node capacitance, so the bank needed a ratio of about 3.3 over it, not the 2 that the first guess gave.

The unit grew to 2 um and then to 2.15 um (about 7.3 fF). Code 31 now sits at 1.26 GHz at 0.6 V on the typical schematic, while code 0 stays near 4.9 GHz. The bottom of the range at the fast corner (1.54 GHz against 1.6 GHz) is what keeps the unit from shrinking again.
