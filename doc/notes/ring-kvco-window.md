# Control gain falls off at the top of the window

The first varactor set had three equal slices (w = 2 um, coupled through 3 um x 3 um cap_cmim) with their gates at 0.65, 0.8 and 0.95 vdd. At typical the gain of code 0 was 1.57, 1.37 and 0.55 GHz/V at 0.35, 0.6 and 0.85 V, so the ends were at 1.14 and 0.40 of the middle, against 0.8 to 1.2. A large-signal C-V bench (a 0.13 V sine at 2.5 GHz on the collector side, fundamental current over voltage) showed the cause. One slice changes its capacitance within about 0.2 V of control voltage, even with the gate swing, so three slices cannot cover 0.5 V without ripple. The C-V centre sits near the gate bias less 0.37 V (threshold at l = 0.5 um with the source at vctrl), so a centre at 0.85 V needs a gate bias of about 1.22 V, and the gate then swings to about 1.38 V at the fast corner, above the 1.32 V rating of an lv device.

Three changes were tried. In the ring, lowering the top bias to 0.91 vdd kept the gate further below the rating but moved the top slice down to about 0.7 V, and the 0.85 V gain fell to 0.17 to 0.27 of the middle. A larger top slice with a smaller middle one raised the 0.85 V gain only to 0.37 to 0.60 of the middle and the vctrl capacitance to 174 fF. In the large-signal bench, a smaller coupling cap_cmim for the top slice lowers its gate swing and lets its bias rise to about 0.97 vdd, but the varactor then loads vctrl with all of its capacitance while the ring sees only part of it. Slices sized that way from the bench curves needed about 200 fF on vctrl for a flat gain, so this was not carried into the ring.

The slices are now sized and biased as in ring-design.md, with the top bias at 0.945 vdd. At typical the gain at 0.35 V is 0.94 to 1.17 of the gain at 0.6 V over all codes, and the gain at 0.85 V is 0.34 (code 0) to 0.54 (code 31) of it. This is a limit of an nMOS inversion varactor with its source at vctrl and its gate bias below the lv rating, and it stays as a shortfall. Tying the gate to vctrl and biasing the source instead would place the centres anywhere in the window, but the frequency would then fall with vctrl, and the loop and its model assume that it rises. The loop's gain model should take the measured table rather than a constant gain.
