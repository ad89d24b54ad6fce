# Bandwidth and margin against the ring's gain spread

bandwidth_low (at least 2.5 MHz), bandwidth_high (at most 6 MHz) and phase_margin (at least 55°) are judged by the model over every N from 16 to 31 at three lock points each: the hold level, and step/2 + 25 MHz + 3% drift either side of it on the calibrated band. The model bench on bad62b3 gives 1.78 to 4.34 MHz and 48.7° at typ, and 1.66 to 4.05 MHz and 49.2° at slow (clean-clone run of 94d9cd5). The least crossover is at N = 16 near 0.89 V, the least margin at N = 18 near 0.44 V, where the crossover is largest.

## Cause

Over those lock points the ring's gain runs from 240 MHz/V (band 22 at 0.89 V) to 1139 MHz/V, and within one band from 739 MHz/V at 0.44 V to 240 MHz/V at 0.89 V. The pump table takes out the spread between bands at the hold level, but not the spread within a band, so the crossover spans a ratio of 2.44 at typ and 2.43 at slow. The two bandwidth rows allow 6 / 2.5 = 2.4. No pump table meets both rows with this ring, and a margin of 55° has to hold at the top of a crossover range that wide, where the filter's pole (about 9.4 MHz, from R1 with C2 and the ring's 1.04 pF on vctrl) and the half period of sampling delay take 25° and 9° at 4.3 MHz.

## Attempts

1. The pump's lag (model-pump-lag.md). The first pump delivered its charge for a phase step over about 100 ns, which left 27.5° at typ and 23.5° at slow. The pump without a loop in its current path (pump-loop-lag.md) removed the slow part; on c333b55 the least margin was 54.9° at typ, with 1.68 to 4.16 MHz.
2. The filter for the varactors' load (R3-7). C1 went from 6 pF to 12.5 pF with R1 17 kOhm for the 0.4 pF that the ring was expected to put on vctrl (393c9b6, filter-design.md), and then to 25 pF with R1 14 kOhm when the ring measured 0.8 to 1 pF (f11293d), so that C1 / C2 stays near 20. With C1 at 6 pF, b was near 11 and no crossover reached 55° (R3-7).
3. The make-before-break pump (pump-offset.md, bad62b3). It halved the static offset but its fitted response changed from a small lead (a 1.16 ns zero) to a pole of 17.5 ns and a zero of 15.9 ns, and the least margin fell from 54.9° to 48.7° at typ. With an ideal pump in the same model the margin is 49.8°, so what remains is the filter against the gain spread.

4. The ring's gain over the window (doc/notes/ring-kvco-flat.md and the slice table of ring-design.md on the branch ring-kvco, 1861a8c). The slices' levels, widths and switches were reworked so that the gain at 0.35 V and 0.85 V stays within 0.86 to 1.13 of mid at typ, 0.81 to 1.15 at fast and 0.62 to 1.01 at slow, with every ring row met. The model bench on that ring with the present pump table gave 3.25 to 3.89 MHz and 50.8° at typ, 3.01 to 3.79 MHz and 49.4° at slow, and 2.58 to 3.37 MHz and 56.3° at fast (`signoff sim signoff/blequa.toml model` on 4a0882e), so the crossover's spread fell from 2.44 to 1.2 to 1.3 and bandwidth_low was met at every corner. Its jitter estimate at fast rose from 5.88 to 8.81 ps. The settling run on that ring (8db937a) locked 27.0, 52.7 and 12.1 ps off at typ, slow and fast, so lock_corners, met on this design, missed at slow, and the ring was not merged. With the pump bench's charge tolerance in the settling run as well it locked 19.9 and 29.2 ps off at typ and slow, but its CPU time rose from about 1100 to 1700 s and at fast the run lost lock after its step (−3605 ps), which was not traced.
5. A larger C1 with a smaller R1 on that ring: 24 plates instead of 16 (37.5 pF) and R1 of 44 um instead of 55 um (11.4 kOhm), with the hold follower's tails and the C1 switch 1.5 times wider. The model bench with the present table gave 59.0°, 58.0° and 62.6° at typ, slow and fast, and with the table regenerated for it (computed from the same runs' parameters) 56.9°, 55.6° and 61.9° with a least crossover of 2.56 MHz at fast. But the pump bench at slow settled the hold in 222.6 ns, and 217.2 ns with the tails and switch twice as wide, against 200 ns for filter_hold, settling last from 1.2 V to 0.6 V. It was not kept. A faster hold path for the larger C1 is the next step for the margin.

## What the model says would help

Model runs only, on the parameters that the clean-clone run of 94d9cd5 measured at typ (the filter as R1, C1 and C2, the pump table regenerated for each case; no circuit was changed and no bench was run):

| case | crossover (MHz) | ratio | least margin (°) |
|---|---|---|---|
| as built | 1.79 to 4.36 | 2.44 | 48.6 |
| pump ideal | 1.85 to 4.55 | 2.46 | 49.7 |
| table for 2.5 MHz instead of 3.5 | 1.27 to 3.14 | 2.48 | 55.7 |
| table for 4 MHz | 2.08 to 4.99 | 2.40 | 44.8 |
| C1 doubled | 1.79 to 4.41 | 2.47 | 50.6 |
| C1 doubled, R1 × 0.73 | 1.75 to 4.45 | 2.54 | 55.7 |
| C1 × 1.5, R1 × 0.8 | 1.78 to 4.43 | 2.49 | 53.4 |

A larger C1 with a smaller R1 and a larger pump scale gives the margin, but it doubles the filter's largest capacitor and lengthens the hold settling that filter_hold judges (175.8 ns at slow against 200 ns), and it leaves the bandwidth rows where they are. Both bandwidth rows need the ring's gain to vary less over the window: the ring note's aim of 0.8 to 1.2 of its mid value would bring the ratio near 1.5. That is a change to the varactor slices' bias levels, to be made with the ring before it is drawn. Attempt 4 shows that the ring's gain can be held within 0.8 to 1.2 of mid at typ and fast, and attempt 5 what the filter must become for the margin. The rows stay open with the figures above.

The two-stage dummy follower of the pump (55355ec, pump-offset.md attempt 10) was merged for the static offset. Its lag adds about 1.5° of extra phase near the crossover, so the least margin in the model bench reads 47.1°, 47.3° and 53.7° at typ, slow and fast (48.7°, 49.2° and 55.1° before), and the fast corner no longer meets the row. The crossover is 1.86 to 4.50, 1.73 to 4.16 and 1.75 to 4.15 MHz.
