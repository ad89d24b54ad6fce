# Settling runs from both ends of the code range

The settling run of the `loop` bench starts one band above the target. To see the calibration against the ring stand-in where it has to move far, the same run was made once at typ, outside CI, from each end of the code range, with `python3 benches/loop.py settle --ratio N --band B` on commit c2d4480's circuits (before the settling run chose the sign of its step) and the corner files of `signoff sim signoff/blequa.toml loop --corner typ`. The stand-in interpolates the ring fit's table, nine codes at 0.3, 0.6 and 0.9 V.

| run | N = 16 from code 0 | N = 31 from code 31 |
|---|---|---|
| fitted target band | 22 | 6 |
| residues | −112, −12, +1, −2 | +77, −2, +5 |
| measurements | 4 | 3 |
| band kept | 22 | 6 (read from the waveform before the step) |
| release (µs) | 1.71 | 1.35 |
| phase error before the step (ps, worst of the last 10) | 252, still settling at 2.4 µs | −63 |
| after the 200 ps step | settled to −2.6 ps | lock lost, calibration restarted |
| cpu_s (ring fit and settling run) | 1648 | about 1650 |

Both calibrations ended on the fitted target band within the five measurements that the logic allows, so the fold holds over the whole code range on this ring. Neither run had settled far enough before its step at 2.4 µs to judge its lock figure: the N = 16 run released late after four measurements, and the N = 31 run sat 50 to 63 ps early, so that the step of 200 ps in the same direction carried the error past the detector's 300 ps window for four cycles and the logic restarted calibration. The settling run now reads the offset in the cycle before the step and steps the other way (benches/loop.py).
