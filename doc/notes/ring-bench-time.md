# Ring bench running out of time

The first full deck (reset and a new operating point for each of the 160 runs, 1.5 ns of settling, 12 measured cycles) was stopped by signoff at its 30 minute limit at the typical corner after 112 of the runs. The second ran each of the 32 codes by five control voltages as separate transients with six measured cycles, and took about 25 CPU minutes a corner.

The deck of commit a463f8d runs one transient a code with vctrl stepped inside it (ring-design.md), which saves the operating point and start-up of four runs in five, and counts one to three cycles a point. With the switched slices the ring has about 385 instances, against about 150 before, and a time step costs two to three times as much. One corner took 1073 CPU seconds at typ, 1157 at slow and 1271 at fast, including the twelve hold runs (ring bench, commit a463f8d), so the bench entry allows 75 minutes. The budget of 6 CPU minutes a corner was not met.

About a quarter of the time goes to the hold runs and three quarters to the 32 codes. Meeting the budget would need both fewer devices (slices on fewer bits, ring-vctrl-capacitance.md) and fewer measured codes, with the overlap of the unmeasured neighbours inferred, which the locked band_overlap row should not rest on.

The deck of commit d895123 keeps one transient a code and cuts the segments, the count and the time step, which takes a third of the Newton iterations off (309 and 438 CPU s at typ in two runs, 459 at slow and 615 at fast, ring-bench-cpu.md). The 6 minutes are still met only at typ on a quiet machine.
