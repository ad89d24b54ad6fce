# Capacitance on vctrl

The loop filter's C2 includes the varactors' capacitance on vctrl, which was expected to be about 0.4 pF with the switched slices. The first schematic with the slices put 1.05 pF on vctrl at 0.6 V in a small-signal run (operating point, then an ac analysis at 1 MHz, typical, codes 0 and 31 alike, commit b3f5fb1). The ring bench measures the charge of a 0.4 V to 0.6 V step while the ring runs: 794, 816 and 815 fF at codes 0, 15 and 31 at typ, 772 to 804 fF at slow and 837 to 884 fF at fast (commit a463f8d).

Every varactor gate is on vctrl, so vctrl sees the whole gate capacitance of 8 collectors times 31 switched units plus 9 to 17 fixed units, about 370 devices. The LSB unit is a single device of minimum size (w = 0.17 to 0.32 um, l = 0.5 um), and its overlap and fringe capacitance do not shrink with the width. Narrowing the varactors by 17 to 30% (0.36, 0.24, 0.24 and 0.40 um to 0.30, 0.17, 0.17 and 0.32 um) moved the span of code 31 only from 25.5% to 24.7% (dev decks, typical), which shows that share. The span itself needs about 18% of a band's frequency at every code, and the bank's step at code 31 sets the switched tuning capacitance that gives it.

The figure stands as measured and is given to the loop filter. A smaller figure would need fewer varactor devices for the same tuning, for example slices on bits 2 to 4 only with the LSB slices folded into the fixed slice, at the cost of a span that varies by a few percent within each group of four codes.
