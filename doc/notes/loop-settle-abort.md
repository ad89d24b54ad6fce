# Settling run abort under trap

The settling run at fast with the reference step reversed (−300 ps) stopped at 2.104 µs, 1.25 µs before its step and still at the default charge tolerance, with "timestep too small" at the bias cell's xq3 after "the temperature limiting function received NaN". Up to the step the deck differs from CI's only in the edges of the moved reference copy, which is idle until then. The control script then resumed, and ngspice started a second transient from time zero, which ran to the end of its .tran line at 1e-17 C before the bench read the log and failed.

## Ending at the first failed analysis

An aborted analysis leaves ngspice in its control block with exit 0, and the next `resume` starts a new transient from time zero. Every stop of the loop bench's control scripts (the settling run, the transistor run and the checkpoints of `make lock`) is now followed by a check that the analysis reached it (`loop.leg`): the last time point must lie past the stop's time, or the stop's condition must hold (hold low). Otherwise ngspice echoes where the analysis ended and quits with exit 1, and the bench fails with ngspice's own message, for example:

    ngspice failed in the settle run (exit 1): doAnalyses: TRAN:  Timestep too small; time = 2.10386e-06, timestep = 1.25e-22: trouble with xtop.xbias.xq3:npn13g2_nx_vbic-instance q.xtop.xbias.xq3.qnpn13g2 (the analysis ended at 2.1039 us, before its stop)

That is the review's case rerun on the loop bench of 8d5e6b7 (`python3 benches/loop.py settle --reference-step=-300e-12` through `signoff sim` at fast). It stopped at the same instant and failed about six CPU minutes after the bench started. `tests/test_loop_abort.py` runs the bench's own `Run` on an RC deck with a branch that can't converge after 30 ns, with a pause, with checkpoints and with a script, and checks that the bench fails with ngspice's message and that the log holds one transient. The loop bench of 11dd93b fails five of its six cases (its checkpoint run started three transients).

A stop on a vector printed with `$&` (the settling run's step time) is met at six printed digits, so its check allows a relative 1e-5. The first version compared the vector itself, and the typical run failed at the start of its resolved segment.

## Where it breaks down

The same abort came from small changes to the deck. The settling run at fast with an ammeter between the pump and the filter (the probe of model-loop-gain.md) stopped at 0.154 µs, and the −300 ps deck with a largest step of 90 ps at 2.174 µs. The ammeter deck, dumped up to the abort, shows the PFD's up and dn falling at its reset, 0.84 ns after the reference edge, while the time step grew 2.4, 4.8, 9.6, 19.2, 38.4, 37, 54, 56, 54, 71, 77 and 83 ps across the edge. Nothing in the bias cell moved. Any change to that deck ran past the abort (largest step 90, 75, 60, 50 or 25 ps, gear, or selft = 0 on any one of the bias cell's five HBTs or on all), because each change moves the whole step sequence.

The model bench's detector-and-pump deck (bias cell, transistor PFD, pump, filter and a varactor plate, the reference and feedback from PWL sources through kit inverters) breaks down in the same way at the default charge tolerance, and its failures repeat exactly. Runs of its 217 ns at typ and fast, from the decks of the probe runs, outside CI:

| largest step (ps) | 10 | 20 | 40 | 60 | 80 | 100 |
|---|---|---|---|---|---|---|
| trap, typ | runs | stops at 129.985 ns | runs | runs | runs | runs |
| trap, fast | runs | stops at 189.985 ns | runs | runs | runs | runs |
| gear, typ | runs | runs | runs | runs | runs | runs |
| gear, fast | runs | runs | runs | runs | runs | runs |

Each stop is at a corner of the reference source's PWL, where its falling edge starts, with the circuit otherwise quiet. With the typical deck at 20 ps:

| change | result |
|---|---|
| none | stops at 129.985 ns, NaN reported by the bias cell's HBT |
| selft = 0 on the bias cell's five HBTs | stops at 129.985 ns with no NaN message, trouble at the pump's ammeter |
| bias cell replaced by sources at its operating point, no HBT left | stops at 129.985 ns |
| KLU | stops at 204.985 ns |
| rshunt = 1e12 | stops at 169.985 ns |
| xmu = 0.45 (damped trap) | stops at 129.985 ns |
| the reference's falling edges 1 ps later | runs |
| gear | runs |

The HBT's thermal node only reports a solution that has already gone non-finite, and no shorter step recovers from it. The breakdown belongs to the trapezoidal rule at a discontinuity: the first step after a source's breakpoint, or a detector edge crossed in one long step. At the default charge tolerance nothing restrains that step, since the charges of the kit cells' nodes lie far below 10 fC. Over the first microsecond of the typical settling run (calibration under hold), the largest step across an up or dn edge and the CPU time were:

| deck | largest step across an up or dn edge (ps) | time points | CPU s |
|---|---|---|---|
| trap, largest step 100 ps (as in CI) | 100 | 16,272 | 389 |
| trap, 50 ps | 50 | 23,983 | 441 |
| trap, 25 ps | 25 | 41,239 | 597 |
| trap, charge tolerance 1e-15 C | 33.6 | 32,669 | 689 |
| trap, charge tolerance 1e-16 C | 20.0 | 51,919 | 1042 |

A shorter largest step does not remove the hazard, since the detector deck stops at 20 ps and runs at 40 and 100 ps. Under trap the PSP devices' internal gate nodes also ring from step to step: in the detector deck at 100 ps, 249 nodes a time point on average reverse by more than 0.1 mV on consecutive steps, against 37 under gear. Damping that ringing alone (xmu = 0.45) did not move the abort.

## Fix

The settling run runs under gear, as the transistor run already does. Gear ran every deck above that trap stopped in, at every largest step, at about the same CPU time (detector deck at 100 ps: 60 to 71 s under gear, 56 to 91 s under trap). A detector deck at fast with the feedback swept ±2 ns over 64 cycles ran 4 × 4 µs under trap at 100 ps without a stop, so the breakdown is rare per edge, and a single run that passes shows little. The check on the bench itself is the nine settling runs of loop-settle-steps.md, each of which ran to its end, the −300 ps run at fast among them.

Gear costs CPU time. The clean-clone CI run of b45a3d9 took 64 minutes, with settling runs of 1982 to 2200 CPU s against 1482 to 1686 s under trap in the run of adec4b6, and with the model bench's detector-and-pump decks at 1e-17 C (model-loop-gain.md). The settling run's typical deck, run for its first 1 µs at the default tolerance and for its first 0.4 µs at 1e-17 C, four decks side by side:

| deck | trap (CPU s) | gear (CPU s) |
|---|---|---|
| 1 µs, default tolerance, largest step 100 ps | 431 | 549 |
| 0.4 µs, 1e-17 C, largest step 100 ps | 765 | 1145 |

Since gear cost half as much again at 1e-17 C there, a second form ran gear up to the resolved segment and trap within it. ngspice applies `option method` changed between a stop and the resume, as it does the charge tolerance: on an RC deck driven by a sine, a run switched from trap to gear at its middle matched a run under gear throughout over its second half. The nine settling runs of that form (7a79cd6) took 1682 to 2047 CPU s against 1587 to 2000 s under gear throughout, with nine runs side by side in both, so the saving of the short decks did not carry over to a loop in lock, and the run is under gear throughout.

The loop bench's critical path is shortened instead. The settling run needs only the ring fit, so it now starts right after it and runs beside the pump, filter and detector decks, whose parameters the model comparison takes at its end. In the CI run of b45a3d9 those decks held the settling run back by 6.9 minutes at typ.

These runs were made outside CI on development copies of the decks, which are not kept.
