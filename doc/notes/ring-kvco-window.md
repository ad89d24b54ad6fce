# Control gain over the window

The gain should stay within 0.8 to 1.2 of its value at 0.6 V over the whole 0.3 to 0.9 V window at every code. It does not yet. The first ring had its varactor sources on vctrl and its gates biased below the lv rating, which capped the top C-V centre near 0.76 V, and the gain at 0.85 V fell to 0.34 to 0.54 of the middle. The present ring has the varactor gates on vctrl and the channels at four levels from 0.04 V to 0.48 V (ring-design.md), so the centres are no longer held down by the rating, and the gain falls with vctrl.

Five slice settings were run at typical (dev decks with the bias cell and the four buffers for trials 1 to 4, the ring bench at commit a463f8d for trial 5; codes 0, 16 and 31, gain ratios at 0.35 V and 0.85 V to the gain at 0.6 V):

| trial | taps (V) | varactor widths (um), lev1 to lev4 | other | code 0 | code 16 | code 31 |
|---|---|---|---|---|---|---|
| 1 | 0.20, 0.37, 0.55, 0.76 | 0.36, 0.24, 0.24, 0.40 | | 0.49, 0.75 | 0.68, 0.46 | 0.78, 0.46 |
| 2 | 0.17, 0.36, 0.57, 0.80 | 0.30, 0.17, 0.17, 0.32 | fixed slices 17, 15, 11, 11 | 0.52, 0.83 | 0.77, 0.52 | 0.91, 0.54 |
| 3 | 0.22, 0.41, 0.62, 0.85 | 0.30, 0.17, 0.17, 0.32 | channel feeds scaled with the bit, followers at 12 uA | 0.62, 0.91 | 1.00, 0.63 | 1.21, 0.58 |
| 4 | 0.22, 0.41, 0.62, 0.85 | 0.22, 0.16, 0.16, 0.38 | fixed slices 21, 15, 11, 9, slice switches 0.6 um | 0.59, 0.87 | | 1.22, 0.66 |
| 5 | 0.26, 0.49, 0.73, 0.99 | 0.30, 0.17, 0.17, 0.32 | as 3, followers 3 um wide | 0.75, 1.00 | 1.22, 0.72 | 1.41, 0.64 |

Trial 5 is the schematic; its followers were narrowed for the temperature drift (ring-temperature-drift.md). Over all codes its ratios span 0.64 to 1.41 at typ, 0.38 to 1.28 at slow and 0.82 to 1.53 at fast. The fixed slices (code 0) and the switched slices (high codes) behave differently: the fixed slices give too little gain at the bottom of the window and the switched ones too much, while the switched ones give too little at the top. The slice switch sits in series with the switched varactors, and its on resistance grows with the level (0.48 V on lev4 leaves it 0.7 V of gate drive), which weakens the top slices most. Trial 4 moved weight between the levels and doubled the switch width, which changed the ratios by less than 0.05 and pushed code 0 at 0.6 V below 4.2 GHz (4.16 GHz), so it was not kept. The lowest centre cannot move below the varactor threshold above a level of 0 V, which limits the gain at 0.35 V for the fixed slices.

The ring bench prints the gain at 0.35, 0.6 and 0.85 V for every code and the extreme ratios (kvco_edge_ratio_min, kvco_edge_ratio_max). The loop's gain model should take the measured table rather than a constant gain.
