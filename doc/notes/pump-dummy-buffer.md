# Pump dummy buffer and bias line coupling

With 20 uA tails the dummy buffer could not hold the dummy node during the 6 ns single-sided pulses of the bench. The dummy moved by 0.1 to 0.15 V, the large up drains followed it, and their gate-drain capacitance moved ipump by about 1 mV and vbn by 2 mV. At s = 22 the measured dn current came out 2 to 4% below its DC value.

The tails are now 60 uA each, a 1.2 pF reservoir sits on the dummy, and ipump and vbn carry 4 pF and 1 pF of decoupling. The drift fell to about 0.07 V and the currents to within 1% of their DC values at typical. The buffer's tails are short pMOS units (w=10u l=1u) so that they add little gate capacitance to ipump.

A buffer that holds the dummy fully during long pulses at s = 22 would need a class-AB output, which was not tried.

The two-stage follower of 55355ec has no 60 uA tails. Its output pushes through a pMOS and pulls through a 57 uA sink whose gate is coupled to the drive in fast steps, and 2.4 pF sits on the dummy (pump-design.md).
