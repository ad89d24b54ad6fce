# Trap ringing in the bias bench

At the fast corner the pump current seen in the ideal source holding the ipump node wandered by up to 20% for hundreds of nanoseconds after start-up, while every node voltage in the mirror was settled. The settling time read 204 ns. A two-transistor deck with fixed gate voltages showed the same wander under trap and none under gear, so it was trapezoidal ringing of the device charge currents into an ideal voltage source, not a circuit effect.

The transient of benches/bias.sp runs with gear. The bench has no signal at a frequency of interest, so the damping of gear costs nothing there.
