# Transistor run after the follower change

The first clean-clone CI run with the two-stage dummy follower (4205bd3) failed at every corner of loop_transistors with "the warm operating point printed no xtop.xpump.vm". The transistor run presets the slow nodes of the bias, pump and filter from a DC operating point, and vm was the tap of the old follower, which the new one no longer has.

The preset list now names the new follower's slow nodes instead: the sink gate, which is fed through 53 kOhm and coupled by 0.6 pF, and the Miller and drive nodes. The bench at typ then gave the same release and count as before (d1f11ec).
