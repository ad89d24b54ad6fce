# Settling run at a resolved charge tolerance

The settling run of the `loop` bench runs in two parts. The first calibrates from one band below the target at ngspice's default charge tolerance and stops where hold falls, with the pump idle under hold until then. The second runs at a charge tolerance of 1e-17 C, as the pump and spur benches do. It writes the calibrated band to the logic as a manual band, so the logic releases the loop after its start-up count without counting, presets vctrl, the filter's zero and the bias and pump nodes from the end of the first part, and holds the ring stand-in at exactly N × 100 MHz while hold is high, with its feedback edge 200 ps (as placed at the stand-in's output) behind the reference. The lock figures, the step and the model comparison come from the second part only. The step is +300 ps, the reference later, at every corner.

## The tail of the held control voltage

The first version stepped 1.0 µs after release. At typ (working tree of b4f3901, the PFD's slip port stubbed low) the second part released at 0.275 µs and read a lock error of +26.6 ps before the step and +22.5 ps at the end, with vctrl at 0.580 V in lock against 0.612 V held. At slow (working tree of a7e3cee, same stub) the calibrated band 13 held vctrl at 0.609 V and locked near 0.506 V, and the error before the step read +152.6 ps, so lock_corners missed.

The held level is a band's mid window, so vctrl can sit up to about 0.1 V from its lock point at release. C1 takes up that difference through R1, and the pump's mean current while it does so is C1 ΔV / τz: at slow with 28 pF, 0.1 V and τz = R1 C1 = 450 ns, some 6 µA against the pump's 50 µA, a phase error of about 1.2 ns that decays with τz. It falls below 10 ps only after about 2.2 µs. The first microsecond at typ left about 20 ps of the same tail in the lock figure. The step now comes 2.0 µs after release at every corner, and the second part runs to 2.78 µs.

## Check with the tolerance and the step halved

At slow, the settling run was run twice more outside CI with the corner files of `signoff sim signoff/blequa.toml loop --corner slow`: once with the second part's charge tolerance halved to 5e-18 C (`python3 benches/loop.py settle --charge-tolerance 5e-18`), once with the largest step of both parts halved to 50 ps (`--settle-step 50e-12`). Both ran on the benches of 955dbfc, whose loop bench and circuits are those of e77756a, beside the clean-clone CI run of e77756a, which gives the bench's own figures at 1e-17 C and 100 ps.

| figure | 5e-18 C, 100 ps | 1e-17 C, 50 ps |
|---|---|---|
| residues, band kept, release of the first part (µs) | −5, −1, +2, band 13, 1.353 | −5, −1, +2, band 13, 1.353 |
| lock error before the step, worst of the last 10 cycles (ps) | +21.5 | +21.6 |
| error at the end, worst of the last 10 cycles (ps) | +27.5 | +27.4 |
| loop.phase_error_ps | 27.5 | 27.4 |
| vctrl in lock (V) | 0.5055 | 0.5055 |
| lock set after release (µs), within 50 ps after release (µs) | 0.960, 1.390 | 0.960, 1.390 |
| wide cycles after the step, slips | 3, 0 | 3, 0 |
| loop.lock_kept | 1 | 1 |
| loop.model_error_pct | 5.27 | 5.26 |
| second part cpu_s | 3508 | 3515 |

The two halved runs agree within 0.2 ps on every lock figure. The CPU times were read with about twelve runs sharing the eight threads, roughly twice what the same deck takes alone.

## The ring-kvco branch

The settling run on the flat-gain ring of the ring-kvco branch lost lock after its step at fast at 1e-17 C, with −3605 ps at the end (doc/notes/loop-margin.md, attempt 4). That run judged loss of lock on four wide comparisons in a row, which a step of a few hundred picoseconds trips, so it looks like the same restart. It has not been run again with the slip rule, because that ring is not merged; it is to be checked when the ring comes back with the margin rework.
