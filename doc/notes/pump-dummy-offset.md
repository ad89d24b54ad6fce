# Pump dummy buffer offset

The net switching charge of a lock cycle is close to (C(pu) + C(pn)) × (V(dummy) − V(out)), with about 0.57 pF for the two switched nodes together. The dummy buffer of the previous pump (an nMOS and a pMOS five-transistor follower on one output) sits +9.5 mV from out at 0.3 V and −11.5 mV at 0.9 V at typical, which gave +7.1 fC and −5.3 fC in the pump bench. With an ideal follower in its place the same pump gave +1.6, −0.4 and +1.3 fC at 0.3, 0.6 and 0.9 V.

The offset changes almost linearly with the level (−35 mV/V at typical, −48 mV/V at slow, −28 mV/V at fast), which is the follower's gain error. Longer mirrors (l = 4 um), degenerated mirrors, hv mirrors, pairs of l = 2 um and 4 um, and narrow pairs that cut each half off at its end of the range moved it by at most a factor of two, and the large mirrors made the buffer too slow to hold the dummy in a 6 ns pulse.

The buffer now takes its feedback from a tap of an rppd divider between the dummy and a vdd/2 node (16 um against 195 um of 1 um rppd, the mid node from two 78 um halves), which raises the follower's gain by about 3.5% around mid rail. The remaining offset, measured with both pulses off at s = 0:

| corner | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| typ | −0.45 mV | −0.33 mV | −0.50 mV |
| slow | +3.05 mV | −1.35 mV | −8.98 mV |
| fast | −3.08 mV | +0.49 mV | +4.35 mV |

The tap is fixed while the gain error follows the corner, so the slow and fast corners keep a few millivolts, and the slow corner loses headroom at 0.9 V. A trim loop or a buffer with more gain is the next step; a clocked comparator would be free of systematic offset but needs complementary inputs over 0.3 to 0.9 V.

The figures above come from the pump with 16 um cascodes per unit. With the half-width cascodes and gates of 44bfedb the pump bench reads a switching charge of 1.40 fC at typical, 3.09 fC at slow and 1.85 fC at fast, against 1.05, 4.01 and 3.83 fC before. At the slow and fast corners the follower's offset acts on less capacitance. At typical the figure rose, with the worst level at 0.3 V and s = 22 (+1.40 fC), and the cause was not analysed.

The tapped buffer was replaced in 55355ec by a two-stage follower without a tap, whose offset stays within 0.15 mV over 0.3 to 0.9 V at every corner (pump-offset.md, attempt 10).
