# Pump bench: forcing out and reading the current

The first bench forced out from a bench source through 1 mOhm. With trapezoidal integration and a 50 ps maximum step the ammeter current rang from step to step, although its averages held. A bare 1 nF capacitor behind the ammeter instead stopped the run at 120 ns with "Timestep too small" on the ammeter branch. The capacitor now has 10 Ohm in series, which moves out by less than 1 mV during a pulse and lets the run finish at every corner.

The leakage read 20 to 57 nA when it was measured 15 ns after a pulse train. That was the filter recharging C1 through R1 after out had moved by about 1 mV, plus the amplifier's input filter. Leakage is now measured before any pulse reaches out, while the same hold segment tests the blocked pulses, which gives 0.3 to 3 nA.

The deck first carried its own `.param vdd=1.2`. In the deck that signoff builds it follows signoff's own corner line, and ngspice keeps the last definition, so every corner would have run at 1.2 V. The deck now takes vdd from signoff only.

A check of the failure path showed that `meas avg` over a window past the end of the vectors, as after a run that stops early, does not fail. It prints 0 with the window reversed, so the sentinel value that catches other failed measures stays hidden and the bench printed a dn current of 0. The deck now checks the last time point of every run and prints an error and no figures when a run stops early.
