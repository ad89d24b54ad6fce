# Settling runs with three reference steps

`make settle-steps` runs the settling run at typ, slow and fast with the reference stepped +300 ps (later, the `loop` bench of CI), −300 ps and +2 ns (benches/settle_steps.toml), 2 µs after release. Its run on 1c51575 (gear, the stand-in on the model's band law, the detector-and-pump decks at 1e-17 C) is the settling run of the bench as it stands, whose detector-and-pump decks now run at 1e-16 C. It was run as `signoff sim benches/settle_steps.toml loop loop_step_early loop_step_large --corner typ,slow,fast -j 9`, the nine runs side by side on the eight cores with one model bench beside them. Every run reached its end.

| step, corner | residues, band | release (µs), first error (ps) | lock set after release (µs) | lock error before the step (ps) | error at the end (ps) | lock kept, restarts | wide cycles after the step | slips after release | loop.model_error_pct | settling run CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| +300 ps, typ | −2, 0, band 16 | 0.993, +423 | 0.51 | +9.2 | +22.3 | 1, 0 | 5 | 0 | 2.18 | 1626 |
| +300 ps, slow | −5, −1, +2, band 12 | 1.353, +1927 | 0.76 | +27.6 | +46.0 | 1, 0 | 3 | 0 | 2.34 | 1711 |
| +300 ps, fast | −3, 0, band 20 | 0.993, −7489 | 0.87 | +2.3 | +17.0 | 1, 0 | 6 | 10 | 2.18 | 1698 |
| −300 ps, typ | −2, 0, band 16 | 0.993, +422 | 0.53 | +9.4 | −5.6 | 1, 0 | 4 | 0 | 1.94 | 1587 |
| −300 ps, slow | −5, −1, +2, band 12 | 1.353, +1924 | 0.75 | +28.3 | +19.9 | 1, 0 | 4 | 0 | 2.19 | 1741 |
| −300 ps, fast | −3, 0, band 20 | 0.993, −7498 | 0.87 | +2.2 | −14.2 | 1, 0 | 5 | 10 | 2.02 | 1676 |
| +2 ns, typ | −2, 0, band 16 | 0.993, +428 | 0.52 | +9.3 | +114.9 | 1, 0 | 28 | 0 | 2.13 | 1878 |
| +2 ns, slow | −5, −1, +2, band 12 | 1.353, +1935 | 0.74 | +28.4 | +148.3 | 1, 0 | 9 | 0 | 4.45 | 1931 |
| +2 ns, fast | −3, 0, band 20 | 0.993, −7491 | 0.86 | +2.2 | +123.5 | 1, 0 | 40 | 12 | 2.06 | 2000 |

The lock error before the step is the worst of the last ten cycles at 1e-17 C, and the error at the end the worst of the last ten cycles after the step. The +2 ns step leaves a tail of 115 to 148 ps after 0.5 µs, which decays with the filter zero. A step of that size is not one that the lock row is judged on, and the logic kept lock through it at every corner. The slips at fast all come in the pull-in, where the feedback starts 7.5 ns ahead of the reference, before lock is set and loss of lock is armed.

The +300 ps runs under trap on the same working tree, just before the move to gear (model-loop-gain.md), read +9.1 and +22.4 ps at typ, +28.1 and +46.8 ps at slow, and +2.2 and +17.1 ps at fast, within 0.8 ps of gear. The CPU times were read with ten runs sharing the eight cores. In the clean-clone CI run of adec4b6 the same run under trap took 1482 to 1686 s.

The nine runs were repeated on 7a79cd6, which ran trap again within the resolved segment (loop-settle-abort.md). Every run reached its end and kept lock. Its lock errors before the step and at the end were within 0.5 ps of the table above, and its model errors within 0.15 percentage points (the largest 4.55% for +2 ns at slow), with settling runs of 1682 to 2047 CPU s.
