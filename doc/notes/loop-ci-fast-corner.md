# Fast corner in the clean-clone run of commit 5446c97

A `.ci/run` from a fresh clone of commit 5446c97, on this machine with other runs beside it, gave two failures at the fast corner that the typ and slow corners did not show.

The settling run of the `loop` bench stopped at 2.554 us, 158 ns after the pause at which it moves the reference against its static offset, with "timestep too small" at an npn13G2 of the bias cell (xtop.xbias.xq3) and the VBIC self-heating message. Calibration had kept band 20 and the run had locked. The same pause and `alter` of the reference pulse ran to the end at typ and slow, and the transistor run uses the same mechanism at every corner. The cause was not traced in this run; a run at fast that resumes without the alter, and one in gear, are the first cases to try.

The `model` bench at fast wrote no figure. Its ring noise decks fail to find an operating point at fast (model-ring-noise-fast.md); the first of them was still in gmin stepping when the bench reached its 30-minute limit under the load of the whole run, so the bench was stopped before it could give its loop figures without noise. The limit is now 60 minutes, and the noise deck's operating point still needs a bound by iteration count.

## Cause and fix of the settling run's abort

Three development runs of the fast corner's settling deck from the clean clone of c333b55 (the deck of `signoff sim signoff/blequa.toml loop --corner fast`, run to 2.75 us) separated the causes. With the pause but without the `alter` of the reference pulse, trap ran to the end (lock at −12 to −14 ps). With the `alter` in gear, the run also ended, but gear moved the lock offset to −29 ps. With trap and the reference taken instead from three pulse sources that run from t = 0 (nominal, 200 ps early and 200 ps late), of which a B source passes the one that a DC source selects, and that DC source altered at the pause, trap ran to the end. The abort therefore follows from altering the running pulse source; what goes wrong inside ngspice was not traced.

The settling run now takes its step that way. `signoff sim signoff/blequa.toml loop --corner fast` on the working tree after efb2eb5 ran to the end: lock_typ 27.3 ps, fold 3, model_agreement 7.5%.
