# Ring bench running out of time

The first full deck (reset and a new operating point for each of the 160 runs, 1.5 ns of settling, 12 measured cycles) was stopped by signoff at its 30 minute limit at the typical corner after 112 of the runs. Each time step of the ring with its loads and the bias cell costs about 14 ms on this machine under load, and the operating point needs dynamic gmin stepping (about 600 Newton iterations) every time.

The deck now changes the code and control voltage with alter instead of reset, starts the operating point directly with gmin stepping (noopiter), measures 6 cycles after 2 cycles of start-up, and takes the length and step of every run from the period measured in the run before. The bench entry allows 45 minutes. One corner then takes about 25 CPU minutes, still well above the few minutes that were planned for it.
