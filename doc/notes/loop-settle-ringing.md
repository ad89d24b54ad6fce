# Loop still ringing at the end of the settling run

With the stop at 2.5 us and a 100 ps maximum step, the settling run calibrated at typ from band 15 to band 16 (residues -4, -1, +2, released at 1.13 us) and at slow from band 9 to band 10 (residues -6, +2, -1). It ended 135 ps off at typ, 236 ps off at slow and 88 ps off at fast (band 23 to 24 in two counts, released at 0.77 us), against 50 ps over the last ten reference cycles. The first run, stopped at 2.0 us, ended 359 ps off at typ (loop-settle-stop.md).

After pull-in from a 4.8 ns error the phase error rings with a period of about 0.3 us and falls by about three times each half period. That is slower than the plan's 3.5 MHz loop with 55 degrees of margin would give. The cause has not been found yet. The pump current at the band's s, Kvco at the lock point (vctrl 0.52 V at typ, 0.44 V at slow, below the window centre) and the slewing of the pump's replica loop after a large step are the first suspects. The phase-domain model, fed with the measured pump current and Kvco, should show which one it is.
