# Settling run stopped before the loop settled

The first settling run at typical stopped at 2.0 us with 359 ps of phase error. Calibration took three counts from band 15 (residues -4, -1 and +2, keeping band 16), so the loop was released only at 1.13 us, with the feedback 4.8 ns behind the reference. Pull-in slewed vctrl between 0.14 and 0.84 V for about 0.5 us before the error fell inside 600 ps, and it then rang down with a period of about 0.3 us.

The stop time was raised to 2.5 us, and the maximum step of the settling run to 100 ps, which cut its CPU time by a fifth over the first 300 ns with no visible change in the edges.

## Step moved to 3.0 us

With the pump of the make-before-break steering pairs, the slow corner's settling run (`signoff sim signoff/blequa.toml loop --corner slow`, working tree of main with that pump merged) calibrated in three measurements, released at 1.35 us and was still in its pull-in tail at 2.39 us: −809 ps at 1.54 us, −236 ps at 1.94 us, −74 ps at 2.34 us, a decay of about 300 ns towards a static offset near −23 ps. The lock error before the step read −82.8 ps and the model comparison 31%, both from the unfinished tail. The step now comes at 3.0 us and the run ends at 3.5 us, which adds about a fifth to the settling run's CPU time.

With the step at 3.0 us, the loop bench on the circuits and benches of commit 27d2cf0 gave a phase error of 16.6, 30.3 and 10.0 ps and a model difference of 6.5%, 22.5% and 5.3% at typ, slow and fast. At slow the error was still −30.3 ps before the step and −19.0 ps at the end, so about 11 ps of the tail was still decaying during the comparison, and the largest difference fell in cycle 12 after the step. The slow corner's model_agreement is open.

## Step moved to 4.0 us

Three attempts were made on model_agreement at slow, each a settling run at slow (`signoff sim signoff/blequa.toml loop --corner slow`, schematic, circuits of f42eb7c):

1. The step at 3.0 us, above: 22.5%, with the error still moving through the comparison.
2. The step at 4.0 us and the end at 4.5 us: 6.0%, largest in cycle 45 after the step. Before the step the error wandered between −40 and +23 ps from 2.6 to 3.9 us with vctrl steady within 1 mV, and ended at +7.4 ps. The lock error after the step read +24.2 ps. The settling run took 727 CPU s against 577 s.
3. The step at 3.0 us with a charge tolerance of 1e-17 C in the settling run, as in the pump and spur benches: 6.4%. The pull-in tail then decays smoothly to within 5 ps by 2.8 us with no wander, and the error after the step reads +24.8 ps. The settling run took 1611 CPU s, beyond the loop bench's budget of 16 CPU minutes a corner.

The wander of the second run is absent with the tighter tolerance, so it comes from the time step passing over the pump's sub-femtocoulomb charges, as in the pump bench (pump-offset.md). Both runs end within 0.6 ps of each other after the step. The bench keeps the default tolerance and steps at 4.0 us, which meets the row at slow within the budget.
