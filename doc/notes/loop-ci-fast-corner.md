# Fast corner in the clean-clone run of commit 5446c97

A `.ci/run` from a fresh clone of commit 5446c97, on this machine with other runs beside it, gave two failures at the fast corner that the typ and slow corners did not show.

The settling run of the `loop` bench stopped at 2.554 us, 158 ns after the pause at which it moves the reference against its static offset, with "timestep too small" at an npn13G2 of the bias cell (xtop.xbias.xq3) and the VBIC self-heating message. Calibration had kept band 20 and the run had locked. The same pause and `alter` of the reference pulse ran to the end at typ and slow, and the transistor run uses the same mechanism at every corner. The cause was not traced in this run; a run at fast that resumes without the alter, and one in gear, are the first cases to try.

The `model` bench at fast wrote no figure. Its ring noise decks fail to find an operating point at fast (model-ring-noise-fast.md); the first of them was still in gmin stepping when the bench reached its 30-minute limit under the load of the whole run, so the bench was stopped before it could give its loop figures without noise. The limit is now 60 minutes, and the noise deck's operating point still needs a bound by iteration count.
