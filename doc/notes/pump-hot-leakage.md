# Pump leakage of disabled groups when hot

The crossing of the fast corner with 125 C and 1.14 V gave an up/dn mismatch of 5.6% at s = 8 and out = 0.95 V, above the 5% limit, while the three signoff corners stayed below 3%. Each disabled dn unit (w=2u l=2u, gate at gnd) leaked 41 nA there against 2.8 uA when on, and s = 8 leaves 23 units disabled, which added about 0.9 uA to the dn current. A disabled pMOS unit leaked only 8 nA. The replica branch has no disabled units, so the loop could not correct it.

Every dn group now has an nMOS in series with its source (w=1u l=0.13u per unit) whose gate is the group's s bit, and the replica's four units have the same device with its gate at vdd. A disabled group is then a stack of two off devices, and the on device drops about 1 mV. The DC mismatch at that crossing fell to 0.8%.
