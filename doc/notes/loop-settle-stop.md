# Settling run stopped before the loop settled

The first settling run at typical stopped at 2.0 us with 359 ps of phase error. Calibration took three counts from band 15 (residues -4, -1 and +2, keeping band 16), so the loop was released only at 1.13 us, with the feedback 4.8 ns behind the reference. Pull-in slewed vctrl between 0.14 and 0.84 V for about 0.5 us before the error fell inside 600 ps, and it then rang down with a period of about 0.3 us.

The stop time was raised to 2.5 us, and the maximum step of the settling run to 100 ps, which cut its CPU time by a fifth over the first 300 ns with no visible change in the edges.
