# Temperature drift of a band

With a constant tail current the ring slowed by about 13% at code 31 and 20% at code 0 from -40 C to 125 C at fixed code and control voltage, because the pair needs a fixed number of thermal voltages to switch while the swing stayed at about 0.3 V, and the followers' output resistance grew with temperature. A band chosen at -40 C then lost lock at 125 C by up to 888 MHz (lock_margin_c00_mhz = -888 at fast, ring bench of the first ring).

The tails and followers now run from vbt, a PTAT current (bias-design.md), which keeps the swing and the follower output resistance in proportion to the thermal voltage. The varactor threshold still falls by about 0.8 mV/K, which moves the C-V centres down and slows the ring when hot. The slice levels come from lv followers whose Vgs also falls with temperature, which lifts the levels and takes part of that back.

The follower width sets how much. Three widths were run on dev decks at typical (change from -40 C to 125 C at 0.6 V, mean of vcc 2.375 V and 2.625 V):

| follower width | level rise (mV/K) | code 4 | code 14 | code 27 |
|---|---|---|---|---|
| 10 um | 0.41 to 0.50 | +0.18% | +2.14% | +2.93% |
| 2 um | 0.05 to 0.24 | -2.00% | -0.55% | +0.18% |
| 3 um (schematic) | 0.06 to 0.27 | -1.43% | -0.35% | -0.69% |

The 3 um row is from the ring bench at typical (commit a463f8d). The change with vcc from 2.375 V to 2.625 V is 1.0 to 1.4% at every code and corner.

The target is a drift within 3% at fixed code and vctrl over -40 C to 125 C and vcc +-5%. The ring bench prints the largest spread of one code at one control voltage over the four runs (drift_max_pct): 4.03% at typ, 3.68% at slow and 4.05% at fast, each at code 4 and 0.3 V, where the temperature part is -2.6% and the vcc part 1.4%. At 0.6 V, where calibration holds vctrl, the largest spread is 2.84% (code 4, slow). At 0.3 V the lower-level slices sit on the steep part of their C-V curve, so their centre shift shows most there. This part stays open with its best figure.

What counts for the loop is the hold check (row ring_hold): a band left by calibration at one extreme still reaches its target within the window at the other, with vcc at either extreme. Its least margin is 34.1 MHz at typ, 32.0 MHz at slow and 32.1 MHz at fast (ring bench, commit a463f8d), met at every corner.
