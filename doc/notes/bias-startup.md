# Bias start-up too weak and too slow

The first start-up injected current from the PTAT mirror gate into the base node of the core through an hv nMOS, and turned itself off through an npn13G2 sense transistor on the same base node. At typical the core was still at a few nA 290 ns after the supply ramp. The injection device had its source on the base node, so it stopped conducting as soon as that node reached about 0.5 V, long before the core could regenerate on its own. The sense transistor also sat in saturation in normal operation and drew base current from the core.

The kick now pulls both mirror gates to ground, and the core current is sensed by a pMOS unit on the PTAT mirror, driving an hv NOR that releases the kick. This version started in 62 ns from the supply and 88 ns from en, which was too close to the 100 ns limit.

The remaining delay was the PTAT core settling with a time constant of about 18 ns, set by 0.8 pF of hv pMOS gate on the mirror line against 8 uA a branch. The mirror units were cut from w=8u l=2u to w=4u l=1u (same ratio, a quarter of the area), which brought start-up to 24 to 42 ns over the corners.
