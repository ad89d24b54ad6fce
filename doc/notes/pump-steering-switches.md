# Pump steering switches

The first version steered the up current with pMOS switches and the dn current with nMOS switches (6 um each). At out = 0.25 V the up switch has almost no gate drive, and at s = 22 it dropped 400 mV. The dn switch dropped 330 mV at out = 0.95 V for the same reason. Both changed the current source voltages and made the replica's copy of them wrong. Every switch is now a transmission gate.

With 12 um pMOS and 6 um nMOS halves the net charge into out in lock (both inputs high for 0.8 ns every 10 ns) was 12.8 fC at out = 0.25 V and -9 fC at 0.95 V, the same at every s and also with s = 0. It scales with the switch size, so it comes from the switches' own channel charge and capacitance and not from the currents. With the dummy node replaced by an ideal follower it only fell to 6.8 fC. Faster gate drive and equal pMOS and nMOS widths changed it by less than 1.5 fC. The halves are now 8 um and 3 um, which gives 6 to 8 fC at 0.25 V and below 3 fC from 0.6 to 0.95 V, with a drop still below 30 mV at 55 uA. The remaining charge is listed in the pump description for the spur bench.
