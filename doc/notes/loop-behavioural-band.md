# Behavioural loop released on a band that misses the target

The first behavioural settling run released at band 12 for N = 20. With the stand-in's band law (4.4 GHz at code 0, alpha 12, 16% per volt) band 12 spans 2.09 to 2.31 GHz over the 0.3 to 0.9 V window, so 2.0 GHz was out of reach. The loop drove vctrl down without limit to -5.95 V, because the ideal current of the stand-in pump has no compliance, and the feedback stayed at 101.2 MHz.

The run was repeated from band 14, which spans 1.93 to 2.13 GHz. It settled within 50 ps 0.74 us after release and ended 1.9 ps from the reference at 100.0002 MHz. The preset band of a settling run must come from the ring bench's band table at that corner, not from a guess.
