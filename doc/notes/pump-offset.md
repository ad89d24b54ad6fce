# Pump static phase offset

The spur bench reads the static offset as the feedback delay at which the net charge of a lock cycle is zero. On commit c333b55 at typical (`signoff sim signoff/blequa.toml spur --corner typ`, schematic) it gave −29.9, +42.7 and −26.0 ps at 0.3, 0.6 and 0.9 V with pump gains of 36.0, 42.7 and 37.3 uA, and the pump bench on the same commit gave 2.65% mismatch and 1.50 fC of switching charge. The offset is the net charge at zero delay over the pump gain, so at s = 17 each femtocoulomb costs about 24 ps.

## Where the charge comes from

The charge was split in a development deck: the spur bench's lock run (transistor PFD, pump, filter and 0.9 pF for the ring) with the feedback edge at zero delay, one lock cycle integrated after three, and parts of the pump replaced by ideal ones. Net charge of the cycle at typical, s = 17, pump of c333b55:

| pump | 0.3 V (fC) | 0.6 V (fC) | 0.9 V (fC) |
|---|---|---|---|
| as drawn | +0.93 | −2.13 | +0.76 |
| ideal switches (2.5 kOhm, no charge), own dummy follower | +0.18 | −0.59 | −0.99 |
| own switches, ideal dummy (a unity-gain source from out) | +1.17 | −1.98 | +0.90 |
| ideal switches and ideal dummy | +0.26 | −0.43 | −0.71 |
| ideal sources (42.5 uA, 0.3 pF on pu and pn), ideal switches and dummy | −0.30 | −0.30 | −0.30 |
| ideal sources without capacitance, 100 Ohm switches, ideal dummy | −0.66 | −0.66 | −0.66 |
| as drawn, s = 0 (no current) | +0.83 | +0.45 | +1.29 |

The last ideal row is the PFD alone. Its dn output rises 19.5 ps before up and falls 4.8 ps before it (up carries the extra input of the window logic), so dn is 14.7 ps wider and −0.66 fC at 42.5 uA is not the pump's. With the ideal pump the spur bench would read about +16 ps at every level.

The transmission gates carry most of the rest. Two effects add:

- Charge injection that does not depend on the current, +0.45 to +1.29 fC a cycle at s = 0, about half from each side and of the same sign on both, so up and dn do not cancel it.
- A current-dependent part that is strongest at 0.6 V (about −1.9 fC at s = 17 after the PFD's share), where both devices of a gate have the least overdrive. It is absent with ideal switches of the same resistance, and it hardly changes with the capacitance of pu and pn (0.03 to 0.3 pF with ideal sources) or with the skew between the n and p gate drives.

The dummy follower adds 0.1 to 0.25 fC, and the current sources and cascodes (their DC mismatch at 0.3 V and the capacitance of pu and pn) about as much again.

## Attempts

The follower's offset against out counts most at the slow and fast corners, where the pump's switched nodes carry it into out at every pulse (about 0.57 pF for pu and pn together). A DC run of the same pump with out forced, s = 17 and both pulses off, gives dummy − out of −0.8, −0.6 and −0.6 mV at 0.3, 0.6 and 0.9 V at typical, +2.8, −1.7 and −10.3 mV at slow, and −3.4, +0.3 and +4.4 mV at fast. In the lock deck at zero delay the slow corner reads +2.72, −3.10 and −3.17 fC and the fast corner +0.14, −0.42 and +2.14 fC.
