# Settling run at a resolved charge tolerance

The settling run of the `loop` bench is one transient. It calibrates from one band below the target at ngspice's default charge tolerance, releases the loop and lets it pull in. 0.4 µs before the step, `option chgtol=1e-17` between a stop and the resume tightens the charge tolerance to the one the pump and spur benches use, and the run goes on from the same state. The step is +300 ps, the reference later, 2.0 µs after release at every corner, and the run ends 0.5 µs after it. The lock figures, the step and the model comparison come from the resolved segment, whose first 0.3 µs let the static error settle from its value at the default tolerance.

ngspice applies an option changed in the control block from the next time point. On a 1 MΩ and 1 fF RC deck driven by a pulse, where the charge tolerance limits the step, the second half of a run whose tolerance went from 1e-14 to 1e-17 C at its middle took 449 points, as many as the second half of a run at 1e-17 C from the start, against 339 with the tolerance unchanged.

## The first form: a second run from reset

The first version ran two transients. The first calibrated and stopped where hold fell. The second restarted from reset at 1e-17 C with the calibrated band written as a manual band, vctrl and the slow nodes preset from the first, and the stand-in's feedback a fixed 200 ps behind the reference. The logic holds the loop through its start-up count (0.27 µs) before it releases a manual band, and the hold path drives vctrl to the hold level meanwhile, so the second run repeated the whole pull-in at 1e-17 C: 2.78 µs of transient. With the PFD's slip path the clean-clone CI run of e77756a had spent 39 to 44 CPU minutes a corner on the second run without reaching its step.

A copy of that run's typical deck, cut at 0.9 µs and run beside four others on the eight cores, measured where the time goes:

| deck (0.9 µs, typ, e77756a) | CPU s | time points |
|---|---|---|
| default charge tolerance | 307 | 15,258 |
| 1e-17 C, the slip chain removed (a trial only) | 574 | 43,696 |
| 1e-17 C, largest step 200 ps instead of 100 ps, chain removed | 563 | 40,503 |
| 1e-17 C, the chain driven from apart | 996 | 61,418 |
| 1e-17 C, the chain driven from apart, the stand-in's f/8 clock removed | 952 | 60,087 |
| 1e-17 C, the PFD of e77756a (chain driven from active) | more than 950 when stopped | |

perf put 75% of the CPU time in the PSP103 model's evaluation, which ngspice does for every MOS device at every Newton iteration, so a time point costs in proportion to the deck's 690 MOS devices, 470 of them in the PFD. At 1e-17 C every switching kit cell takes many points: about 170 a reference period at the default, 480 without the chain and 640 with it during the pull-in. The chain from active switched in every comparison; the PFD now drives it from apart (doc/notes/pfd-slip.md), which is quiet in lock. The largest step and the f/8 clock cost little.

## The tail of the held control voltage

The first version stepped 1.0 µs after release. At typ (working tree of b4f3901, the PFD's slip port stubbed low) the second part released at 0.275 µs and read a lock error of +26.6 ps before the step and +22.5 ps at the end, with vctrl at 0.580 V in lock against 0.612 V held. At slow (working tree of a7e3cee, same stub) the calibrated band 13 held vctrl at 0.609 V and locked near 0.506 V, and the error before the step read +152.6 ps, so lock_corners missed.

The held level is a band's mid window, so vctrl can sit up to about 0.1 V from its lock point at release. C1 takes up that difference through R1, and the pump's mean current while it does so is C1 ΔV / τz: at slow with 28 pF, 0.1 V and τz = R1 C1 = 450 ns, some 6 µA against the pump's 50 µA, a phase error of about 1.2 ns that decays with τz. It falls below 10 ps only after about 2.2 µs. The first microsecond at typ left about 20 ps of the same tail in the lock figure. The step now comes 2.0 µs after release at every corner.

## Results of the one-transient form

`signoff sim signoff/blequa.toml loop --corner C` for each corner on 363d6a0 (the PFD of 95e5ac0), the three corners and up to three short benches sharing the eight cores.

| figure | typ | slow | fast |
|---|---|---|---|
| residues, band kept | −2, +1, band 16 | −5, −1, +2, band 12 | −3, −1, +2, band 20 |
| release (µs), held vctrl (V), first error (ps) | 0.993, 0.612, +1113 | 1.353, 0.609, +2741 | 1.353, 0.615, +2885 |
| lock set after release (µs) | 0.360 | 0.780 | 0.740 |
| tolerance tightened after release (µs) | 1.302 | 1.302 | 1.302 |
| lock error before the step, worst of the last 10 cycles (ps) | +8.5 | +27.3 | +1.6 |
| error at the end, worst of the last 10 cycles (ps) | +22.8 | +46.8 | +18.2 |
| vctrl in lock (V) | 0.580 | 0.654 | 0.638 |
| wide cycles after the step, slips after release | 5, 0 | 3, 0 | 6, 4 |
| loop.lock_kept, restarts | 1, 0 | 1, 0 | 1, 0 |
| loop.model_error_pct | 13.8 | 6.7 | 6.4 |
| settling run, fit (CPU s) | 1560, 250 | 1680, 244 | 1735, 291 |

The fast corner kept lock through its step with no restart. Its four slips came in the pull-in, where the first error was 2.9 ns; loss of lock is armed only once lock is set. The error at the end carries the step's tail, which decays with the filter zero: at slow the model's response to the same step is still 17.4 ps above its level before the step 48 cycles after it, and the run's 17.7 ps. At slow the pull-in tail is not over at the step either: the model, released from the run's own state, still moves by about 2 ps in ten cycles there.

At typ the run trails the model by about one cycle over the first ten cycles after the step, 41.5 ps apart at the sixth, hence 13.8% against 8.3% in the two-run form's typical run with the slip port stubbed and 5.4% in the README's run of d1f11ec. This has not been traced yet.

The resolved segment first began 0.7 µs before the step (363d6a0, the table above). Beginning it 0.4 µs before the step moved no lock figure by more than 0.45 ps, in runs of the same commit with only that constant changed, the three corners beside other runs:

| figure (0.7 µs, 0.4 µs) | typ | slow | fast |
|---|---|---|---|
| lock error before the step (ps) | +8.5, +8.5 | +27.3, +26.9 | +1.6, +2.1 |
| error at the end (ps) | +22.8, +22.8 | +46.8, +46.6 | +18.2, +18.2 |
| loop.model_error_pct | 13.82, 13.81 | 6.67, 6.60 | 6.36, 6.39 |

The bench now begins it 0.4 µs before the step, 1.6 µs after release.

## CPU time in CI

In the clean-clone `.ci/run` of adec4b6 the loop bench printed 1754, 1923 and 1997 CPU s at typ, slow and fast (settling run 1482 to 1686 s, the rest the ring fit and the model's detector and pump decks), against 1996 to 2208 s in the run of 1edb8f2 with the resolved segment 0.7 µs long. The whole run took 47.9 minutes, 2.9 over the 45-minute aim: the loop corners start about 5.7 minutes in and end the specification rows at 39.0 minutes, and the faults took 7.5 minutes, two pfd runs in a row for the PFD fault. A largest step of 200 ps instead of 100 ps at the default tolerance cut the time points of a 0.9 µs deck by 18% but not its CPU time (305 against 307 s), since the points it saves are the cheap ones between edges. On the pfd bench's main run, KLU as the linear solver gave the same figures 4.5% faster; it has not been run on the other benches. A truncation error of a seventh of the default with a largest step of 96.83 ps cut that run's CPU by 31% but moved the bench's slip thresholds by up to 32 ps (3.298 ns at slow), so it is not in.

## Check with the tolerance and the step halved

At slow, the settling run of adec4b6 was run twice more outside CI, with the corner files of `signoff sim signoff/blequa.toml loop --corner slow` and `python3 benches/loop.py settle`: once with the resolved segment's charge tolerance halved to 5e-18 C (`--charge-tolerance 5e-18`), once with the largest step of the whole run halved to 50 ps (`--settle-step 50e-12`). The bench's own figures come from the clean-clone CI run of adec4b6.

| figure | 1e-17 C, 100 ps (CI) | 5e-18 C, 100 ps | 1e-17 C, 50 ps |
|---|---|---|---|
| residues, band kept, release (µs) | −5, −1, +2, band 12, 1.353 | −5, −1, +2, band 12, 1.353 | −5, −1, +2, band 12, 1.353 |
| lock error before the step, worst of the last 10 cycles (ps) | +26.9 | +27.3 | +27.2 |
| error at the end, worst of the last 10 cycles (ps) | +46.6 | +46.9 | +46.9 |
| vctrl in lock (V) | 0.65389 | 0.65389 | 0.65387 |
| wide cycles after the step, slips | 3, 0 | 4, 0 | 4, 0 |
| loop.lock_kept | 1 | 1 | 1 |
| loop.model_error_pct | 6.60 | 6.84 | 6.77 |
| settling run cpu_s | 1646 | 1533 | 1744 |

Every lock figure moved by less than 0.4 ps. The halved runs ran at the lowest priority beside the CI run and then alone, so their CPU times are not comparable with the CI figure.

## Check with the tolerance and the step halved, on the two-run form

At slow, the settling run was run twice more outside CI with the corner files of `signoff sim signoff/blequa.toml loop --corner slow`: once with the second part's charge tolerance halved to 5e-18 C (`python3 benches/loop.py settle --charge-tolerance 5e-18`), once with the largest step of both parts halved to 50 ps (`--settle-step 50e-12`). Both ran on the benches of 955dbfc, whose loop bench and circuits are those of e77756a, beside the clean-clone CI run of e77756a. That CI run was stopped before its settling runs ended, so the two-run form's own figures at 1e-17 C and 100 ps were never read.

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
