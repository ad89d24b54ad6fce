# Pump bench: forcing out and reading the current

The first bench forced out from a bench source through 1 mOhm. With trapezoidal integration and a 50 ps maximum step the ammeter current rang from step to step, although its averages held. A bare 1 nF capacitor behind the ammeter instead stopped the run at 120 ns with "Timestep too small" on the ammeter branch. The capacitor now has 10 Ohm in series, which moves out by less than 1 mV during a pulse and lets the run finish at every corner.

The leakage read 20 to 57 nA when it was measured 15 ns after a pulse train. That was the filter recharging C1 through R1 after out had moved by about 1 mV, plus the amplifier's input filter. Leakage is now measured before any pulse reaches out, while the same hold segment tests the blocked pulses, which gives 0.3 to 3 nA.

The deck first carried its own `.param vdd=1.2`. In the deck that signoff builds it follows signoff's own corner line, and ngspice keeps the last definition, so every corner would have run at 1.2 V. The deck now takes vdd from signoff only.

A check of the failure path showed that `meas avg` over a window past the end of the vectors, as after a run that stops early, does not fail. It prints 0 with the window reversed, so the sentinel value that catches other failed measures stays hidden and the bench printed a dn current of 0. The deck now checks the last time point of every run and prints an error and no figures when a run stops early.

The bench was shortened from 230 ns to 130 ns a run. Each current is now read in the first 6.8 ns single-sided pulse instead of the third of three, since the pump has no loop that must settle first. During such a pulse the other side's current flows into the dummy, which the follower cannot hold, and the dummy drops by up to 0.1 V. The pulsed mismatch (2.6% at typical, 5.1% at slow, 2.4% at fast on 44bfedb) is then well above the DC mismatch of the same pump with one side on (at most 0.36% at typical, 2.03% at slow and 0.26% at fast over 0.3 to 0.9 V, development deck). The bench keeps the pulsed reading, which is the harder case, for pump_match.

Two lock overlaps (three cycles at 0.8 ns, then two at 1.6 ns) separate the switching charge from the mismatch: the charge of a cycle is Qswitch + (up − dn) × overlap, so Qswitch = 2 Q(0.8 ns) − Q(1.6 ns).

A dummy reservoir of 4.8 pF instead of 1.2 pF halved the pulsed mismatch at typical (1.29% against 2.42%) but raised the switching charge from 1.05 to 3.0 fC, since the larger dummy follows out more slowly in lock. It was not kept.
