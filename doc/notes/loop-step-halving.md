# Settling run with its largest step halved

The settling run of the `loop` bench runs with a largest time step of 100 ps. It was run once more at typ with 50 ps (`python3 benches/loop.py settle --settle-step 50e-12`, outside CI, with the corner files of `signoff sim signoff/blequa.toml loop --corner typ`) on commit 5446c97's benches and c2d4480's circuits, beside the bench's own run of the same commit.

| figure | 100 ps | 50 ps |
|---|---|---|
| residues, band kept | −2, +1, band 16 | −2, +1, band 16 |
| release (µs) | 0.9933 | 0.9933 |
| phase error before the step, worst of the last 10 cycles (ps) | −66.6 | −52.0 |
| phase error at the end, worst of the last 10 cycles (ps) | −79.4 | −78.8 |
| phase_error_ps, the bench's figure | 79.4 | 78.8 |
| model_error_pct | 12.9 | 10.3 |
| settling run cpu_s | 1181 | 1535 |

The bench's phase error moved by 0.6 ps, within the 5 ps that the figure needs. The error before the step moved by 15 ps, because the static offset wanders by about ±10 ps from cycle to cycle in both runs and the worst of ten cycles picks a different cycle. The offset of 50 to 80 ps with the feedback edge early is therefore the pump's and not the step's (pump-design.md), and the step stays at 100 ps.
