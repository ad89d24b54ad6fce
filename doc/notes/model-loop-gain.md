# The model's loop gain against the settling run

On the clean-clone CI run of 11dd93b the model's response to the settling run's +300 ps step differed from the run by 13.8, 6.6 and 6.4% (typ, slow, fast). The model fell faster after the step (52 ps a cycle against 44 at typ), so its loop gain was 10 to 20% above the run's. Two departures were found, and both are corrected from the blocks' own measurements.

## How it was traced

The settling run was repeated at each corner with an ammeter between the pump and the filter and the filter's C1 node saved (a development copy of benches/loop.py on the working tree of 11dd93b, run through `signoff sim` with the corner files; the ammeter is a 0 V source). The run's own figures did not move (typ: lock error +8.4 ps, model error 13.8%). From these runs each block of the loop was compared with what the model takes for it over the thirty cycles after the step.

| block | run against the model, typ | slow |
|---|---|---|
| filter: vctrl from the measured pump current through the model's R1, C1 and C2 | within 0.93 mV of a 22.9 mV swing | within 0.89 mV of 21.5 mV |
| filter: C1 ΔV(C1 node) + C2 Δvctrl against the integral of the pump current | 40.74 against 40.74 fC | 54.72 against 54.38 fC |
| ring stand-in: its feedback edges against its own table integrated along the run's vctrl | 10.8 ps apart at most | 7.6 ps |
| ring: the model's band law against the stand-in's table, gain at the lock point | −650.9 against −629.4 MHz/V (+3.4%) | −564.7 against −552.2 MHz/V (+2.3%) |
| pump: charge of each cycle against the model's pump response applied to the run's own errors, first eight cycles | 0.840 | 0.931 |

The filter and the stand-in follow the model. The pump delivered 16% less charge than the model takes at typ and 7% less at slow, and the ring law's gain was 2 to 3% high.

## The pump's response at the default charge tolerance

The model bench measures the pump's charge response in two runs of the transistor PFD, pump and filter, with the feedback stepped 200 ps late in one and early in the other. These decks ran at ngspice's default charge tolerance of 10 fC, and a cycle's charge for a 200 ps error is about 11 fC, so the time step passed over the pulses, as it did in the pump and spur benches before they took 1e-17 C. The same two decks of the typical corner, from the probe run above:

| deck | response, first to sixth cycle | last (extra_gain) | CPU s a deck |
|---|---|---|---|
| default tolerance, largest step 100 ps (as before) | 1.012, 1.067, 1.079, 1.083, 1.085, 1.087 | 1.094 | 68 to 83 |
| 1e-17 C, largest step 100 ps | 0.843, 0.877, 0.896, 0.907, 0.914, 0.918 | 0.927 | 255 to 258 |
| default tolerance, largest step 10 ps | 0.844, 0.878, 0.897, 0.908, 0.915, 0.920 | 0.929 | 260 to 269 |

The two resolved decks agree within 0.2%. The same decks at 1e-16 and 1e-15 C read 0.9268 and 0.9295 as the last response against 0.9271 at 1e-17 C, in 182 and 117 to 123 CPU s a deck against 255 to 258 s, run four at a time. The run's charge in its first cycles after the step (0.826, 0.813, 0.825, 0.838 of the old model's) is the resolved response's ratio to the old one (0.83, 0.82, 0.83, 0.84). The decks now run at 1e-16 C, which reads the response of 1e-17 C within 0.03%. The two decks run side by side, one thread each. The CPU times were read with eight or more runs sharing the eight cores.

## The ring law against the stand-in

The model interpolated each code's frequency as a quadratic in vctrl through the three fitted levels, and the stand-in each code's period. Both pass through the fitted points, but their slopes differ by a few percent between them. The ring bench's typical run of 11dd93b also measures 0.4 and 0.8 V, which neither form is fitted to:

| form | error at 0.4 and 0.8 V, mean over the 32 codes (% of f) | largest (%) |
|---|---|---|
| frequency quadratic in vctrl (the model) | −0.23, −0.08 | 0.42, 0.25 |
| period quadratic in vctrl (the stand-in) | −0.30, −0.01 | 0.41, 0.14 |

Against a quartic through all five levels the frequency form is the closer at codes 12, 16 and 20 (gain at 0.6 V of −720, −601 and −513 MHz/V against −746, −616 and −521 for the quartic, and −707, −586 and −498 for the period form). Neither is exact, so the stand-in now follows the model's own law (`loop.write_stand_in`): at each of the 32 codes the frequency quadratic of the model, straight beyond 0.3 and 0.9 V with the end slopes, and the same floor. A test compares the stand-in's frequency in ngspice with the law at fitted and unfitted codes, inside and outside the window.

## Results

`signoff sim signoff/blequa.toml loop --corner C` on the working tree of 3770963 (trap integration, before the settling run moved to gear), the three corners side by side:

| figure | typ | slow | fast |
|---|---|---|---|
| pump response, first and last (extra_gain) | 0.843, 0.927 | 0.852, 0.960 | 0.821, 0.878 |
| loop.model_error_pct | 2.21 | 2.42 | 2.16 |
| lock error before the step, at the end (ps) | +9.1, +22.4 | +28.1, +46.8 | +2.2, +17.1 |
| loop.lock_kept | 1 | 1 | 1 |

At fast the bench stopped at the model comparison (below), and its figures were read from that run's data with the bench's own functions after the change. The model bench's bandwidth, margin and jitter figures move with the pump's response, since its gain enters the linear loop directly (README, Model).

At fast the calibration now ends on an exact count (residues −3 and 0) and releases with the feedback edge 7.5 ns ahead of the held reference edge, which the detector pairs as a lead. The model's release started only from a feedback edge that follows the reference edge, so the bench stopped there. `model.step.release_response` now also starts from a leading feedback edge, with dn set before the held reference edge, as the detector holds it.
