# Ring sensitivity: kick order and size

The first sensitivity run placed its 32 kicks four cycles apart in a scrambled order of phase. Two kicks then came as little as 3.06 cycles apart, and with 1.5 cycles left out after each kick for the amplitude to recover, kick 3 had one crossing after it and the fit stopped the bench. The kicks now step through the cycle in order, so consecutive kicks are at least four cycles apart, and one cycle is left out after each.

The kicks were 0.3 fC. The crossings of the transient wander by about ±0.1 ps from cycle to cycle at 80 steps a cycle, which made the shift of a kick on the flat parts of the sensitivity (0.2 ps) uncertain by half its value. They are now 1 fC, about 3% of a collector's charge swing (roughly 100 fF over 0.3 V, an estimate), and the run takes 60 steps a cycle (118 s of CPU at typ). Neighbouring kicks of nearly the same phase then agree within about 0.05 ps/fC, except on the steep fall of the collector's sensitivity after its peak.
