# Pump dn current: mirror, replica amplifier and ripple

A plain nMOS mirror for the dn current (units of w=2u l=2u on a diode fed with 10 uA) gave 2.47 uA per unit with the drain at 0.25 V and 3.36 uA at 0.95 V at typical. Longer units (l=4u) still changed by 11%. The pMOS up units change by only about 3% over the same range, so up and dn would differ by 7 to 8% at both ends of the out range. The lv nMOS output resistance is low at every length tried. A replica loop now sets vbn so that dn equals up at the present out voltage.

The first replica amplifier was a pair of 5-transistor stages (nMOS and pMOS input) whose tied outputs drove vbn directly. With out at 0.95 V only the nMOS pair conducts, and its output cannot fall below its own tail node at about 0.6 V, while vbn has to sit near 0.33 V. rep stayed at 0.67 V instead of 0.95 V. The amplifier now mirrors each pair's differential current into a diode-connected nMOS on vbn, so vbn is set by a diode and not by the amplifier's output swing.

With the amplifier comparing rep with out directly, every pulse on out moved vbn. In the bench a 5 mV step of out during a 6 ns pulse moved vbn by 4 mV, and the dn current of the following pulses by about 5%. The amplifier now sees out through a pseudo-resistor and 0.5 pF, and rep carries 4 pF as the dominant pole. A 20 mV step of out then settles in 60 to 150 ns without ringing. A 0.6 V rise of out within a nanosecond still drives vbn down to about 0.05 V for some 250 ns, during which the dn current nearly stops. That case lies outside lock and was left as it is.
