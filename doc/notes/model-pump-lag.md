# Pump charge lags a phase step

The model bench drives the transistor PFD, pump and filter with reference and feedback edges through kit inverters: four periods in lock, then sixteen with the feedback 200 ps late, and the same again with it 200 ps early. Half the difference of the two runs' charge into vctrl in each period, over Icp × 200 ps, is the pump's response to a step of the phase error. An ideal pump gives 1 in every period. The transistor pump gives less than half at first and approaches its final charge over about 100 ns:

| corner (model bench, f615b77) | s | first period | largest | last (period 16) | lag at the crossover for N = 20 |
|---|---|---|---|---|---|
| typ | 19 | 0.42 | 0.86 | 0.82 | 22° at 2.9 MHz |
| slow | 16 | 0.48 | 0.98 | 0.98 | 30° at 2.7 MHz |
| fast | 22 | 0.39 | 0.85 | 0.67 | not computed |

The fast row comes from the two runs' own data, normalised with 2.9 µA per unit, since the bench stopped later in the ring's noise deck before it printed its figures (model-ring-noise-fast.md).

This is the lag that the typ settling run of the first loop showed (R3-12). The pump note already names two slow loops that act while vctrl moves: the replica loop, whose dn current is wrong while out moves quickly, and the dummy buffer, which drifts during single-sided pulses. Which of them sets this response was not determined here.

## Attempts at the measurement

1. One run with the feedback 250 ps late for 12 periods, the offset of the locked periods subtracted as a line, and a first-order lag fitted to the cumulative charge. At typ with s = 17 it gave τp = 56 ns and τz = 23 ns. With s = 25, the pump table of the time, the response rose from 0.51 to 1.22 and was still rising, and the fit gave a gain of 2.1 with a 192 ns pole.
2. The same form with longer runs at s = 25: 200 ps for 18 periods rose from 0.47 to 1.39, and 100 ps for 24 periods rose past 1.5, both still rising. The locked periods' offset charge drifted by about −0.24 fC a period, because in an open loop the offset moves vctrl and the offset depends on vctrl, so a line carried under the step was not safe. At the fast corner the drift was curved, the carried line overshot, and the bench stopped on a final response of 0.22.
3. Two runs of opposite sign, whose common offset and its drift drop out of the difference (the present form). The response is still not linear in the step and depends on s, so the description holds near the bench's own step and scale.

## In the model

The linear loop multiplies G by the transform of the measured response, with the last period's value held from then on. The plant takes the same response as g (1 + s τz)/(1 + s τp), fitted from 1 to 6 MHz (at typ g = 0.80, τp = 24 ns, τz below 0.1 ns, worst misfit 2.5 dB or degrees; at slow g = 0.97, τp = 62 ns, τz = 19 ns, worst misfit 10). The least margin over every N and lock point falls from 51.3° with an ideal pump to 27.5° at typ, and from 52.8° to 23.5° at slow, against 55°. The pump must deliver its charge within a few nanoseconds of the pulse for the margin to hold, which is the pump's to fix. The loop bench's phase step on transistors is the check of this description.
