# Ring device noise fails at the fast corner

At the fast corner (ff, bcs, 1.26 V and 2.625 V, −40 °C) the ring noise deck finds no operating point once stage 3's collectors are held apart. With the collectors held 1.2 mV apart it converges in 8 s. Held 56 mV apart, and at every larger spread, dynamic and true gmin stepping, source stepping and the transient operating point all fail, after the VBIC self-heating limiter has received NaN. The same deck converges at all seven points at typ and at slow.

Four changes were tried on the 56 mV point, run by hand on the deck of commit 5518dc7, and none converged within 100 s of CPU:

| attempt | result |
|---|---|
| 300 Ω between each source and its collector, the source spread doubled | no operating point |
| `.nodeset` of the follower outputs at the held collectors less 0.87 V, then of every node at the solution for the balanced point | no operating point |
| `.option gmin=1e-10 itl1=500` | no operating point |
| without the large ac shorts | no operating point |

The bench runs one deck a bias point, the balanced point first, and stops the noise measurement at the first point that fails, with the point named on stderr. The loop's bandwidth, margin and lock time need no device noise, so the bench still prints them, with noise_measured = 0 and no jitter figure. The fast corner's jitter is therefore not measured. The cause is not known. Candidates are the conflict between stage 3's pair and the held collectors, which the model's own runs at the other corners survive, and the steep junctions at −40 °C.

## Two causes, both in the bench

On ea90a6c's circuits the bench stopped at the point with stage 3's collectors 44 mV apart, although its log shows that ngspice had found the operating point: dynamic gmin stepping failed, true gmin stepping completed, and the noise data were written. The bench took the "Dynamic gmin stepping failed" warning for a failed run. It now ignores the warnings of the homotopy steps and fails on the outcome (an error, an abort, a time step too small, or no data). The point 90 mV apart then still found no operating point from scratch, but from the solution of the point at 44 mV, given as .nodeset, it converged without gmin stepping. Each point now starts from the point beside it, the middle one first. `signoff sim signoff/blequa.toml model --corner fast` with both changes measured all seven points and gave jitter_ps = 5.88 (an estimate from the ring's sensitivity and the devices' .noise) in 524 CPU s, against 1132 CPU s for the failing run in the clean-clone run of 94d9cd5.
