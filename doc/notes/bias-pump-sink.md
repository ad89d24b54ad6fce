# Pump reference output resistance

A plain lv nMOS mirror (w=2u l=2u) for the pump reference gave 10.65 uA with the ipump node at 0.5 V and 11.59 uA at 1.0 V, a 9% change across the range where the pump holds that node. Lengthening it to l=8u still left 4.7%.

The sink is now a cascoded mirror. The cascode gates are lifted 0.2 V above the mirror gate by a 15 um rppd in the diode branch, which keeps the bottom devices just in saturation and leaves the output working down to about 0.35 V. The change from 0.5 V to 1.0 V is now 0.5% at every corner.
