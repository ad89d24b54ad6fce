# Charge pump

The pump (circuits/pump.sch) is a current-steering charge pump at vdd. Its current is a binary multiple of a unit that is one quarter of the bias cell's pump reference, so Icp = s x Iref / 4, which is 2.5 uA x s at the nominal 10 uA. The scale s = s[4:0] runs from 0 to 31. Both currents run at all times. Each passes an hv cascode at a fixed gate and is then steered by full-swing transmission gates either to out or to a dummy node that a follower holds at the voltage of out. The dn current is copied from a replica of the up path, so no loop acts on the current while vctrl moves.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.2 V | every device |
| gnd | supply | 0 V | |
| ipump | bias | 0.80 to 0.90 V | the bias cell sinks Iref from this node, the gate of the up units |
| up, dn | input | CMOS | from the PFD, both high for 0.4 to 1.3 ns in lock |
| s0 to s4 | input | CMOS, static | pump scale, s0 is the LSB |
| hold | input | CMOS, high = off | steers both currents to the dummy node |
| out | output | 0.3 to 0.9 V | vctrl, the loop filter node |

## Current sources

The up unit is an lv pMOS of w = 40 um, l = 2 um (eight fingers), whose W/L of 20 keeps it saturated with about 0.1 V across it. Binary groups of 1 to 16 units are enabled by passing ipump to their gates and by a series pMOS at their sources, which also cuts the leakage of a disabled group when hot. The reference is four units with the same series device, whose drain is held at the units' level by a cascode, so that the units carry Iref / 4 each.

The dn unit is an hv nMOS of w = 16 um, l = 2 um. The lv nMOS has a low output resistance at every length (the pocket implants), and an lv sink behind an lv cascode still changed by about 2% over the out range. In a single-unit test an hv sink behind an hv cascode changed by 0.36% at typical.

All groups share one hv cascode a side (pMOS 176 um / 0.5 um, nMOS 176 um / 1 um, each 22 fingers of 8 um), so that the fingers share their drains and the switched node carries about a fifth of the drain junction of the 31 unit cascodes that it replaces. At s = 22 it runs at the unit density of the bias diode, and below that it has more headroom. Its gate sits one rppd drop below vdd or above gnd: a cascode diode at unit density on top of 10 uA in a 38 um (pMOS side) or 60 um (nMOS side) rppd resistor. The sources then see about 0.1 V and the sinks about 0.15 V whatever the level of out, and the product of the reference current and the rppd drop holds over the corners.

The dn bias vbn comes from a copy of the up path (four up units, their cascode) into four dn units with their cascode, connected as a cascoded diode. Every device of the copy runs at the pump's own density and voltages, so the dn units match the up units without feedback from out.

## Steering and dummy

The cascode drains (pu and pn) each go through a transmission gate (5 um pMOS, 5 um nMOS) to out and through an equal gate to the dummy. The gates are wide so that the 42 uA of s = 17 drops only about 0.05 V across them at 0.6 V, where both devices have the least overdrive, because the up and dn gates otherwise switch at different points of their drive edges (pump-offset.md).

Each input goes through a NAND with the inverted hold. The pairs switch make-before-break: the out pair is on for NAND(upn, one delay) and the dummy pair for NAND(x, two delays), where x is the inverted NAND output and the delays are two small inverters, so the out pair turns on before the dummy pair turns off and the dummy pair turns on before the out pair turns off. Each pair therefore switches while the other holds pu, and its channel charge divides the same way when it turns on and when it turns off. Both n gates come from their NAND through a pass gate and both p gates through an inverter, so that like devices of the two pairs see the same edges.

The dummy follower has an nMOS and a pMOS input pair, each with a tail of 24 bias units, whose mirror outputs meet at the dummy, and 1.2 pF on the dummy. Its feedback comes from an rppd tap between the dummy and a vdd/2 node, which cancels most of the follower's gain error (pump-dummy-offset.md).

## Results

From benches/pump.sp on the schematic with the bias cell as reference. out is held at each level by a 1 nF bench capacitor behind an ammeter, with the loop filter and 0.9 pF for the ring connected. Up and dn are averaged over 3.5 ns of a 6.8 ns single-sided pulse (up leading, then dn leading). The error is relative to s x Iref / 4, and the mismatch is |up − dn| over their mean, both the worst over s = 8, 12, 22 and out = 0.3, 0.6, 0.9 V. The switching charge is the net charge of a lock cycle at zero overlap, 2 Q(0.8 ns) − Q(1.6 ns).

Runs of bad62b3 with `signoff sim signoff/blequa.toml pump --corner C`, schematic:

| figure | typ | slow | fast |
|---|---|---|---|
| Iref from the bias cell (uA) | 10.25 | 9.16 | 11.50 |
| ipump node (V) | 0.833 | 0.803 | 0.902 |
| up / dn at s = 8, out = 0.6 V (uA) | 20.56 / 20.51 | 18.62 / 18.30 | 23.07 / 23.09 |
| up / dn at s = 12, out = 0.6 V (uA) | 30.71 / 30.68 | 27.72 / 27.35 | 34.48 / 34.53 |
| up / dn at s = 22, out = 0.6 V (uA) | 55.65 / 55.91 | 49.58 / 49.71 | 62.68 / 62.93 |
| largest error against s x Iref / 4 (%) | 1.57 | 2.98 | 1.56 |
| largest up/dn mismatch, pulsed (%) | 0.68 | 2.47 | 1.24 |
| switching charge, worst level (fC) | 1.54 | 2.91 | 1.98 |
| net charge of a cycle with 0.8 ns overlap, worst level (fC) | 1.46 | 4.26 | 1.87 |
| out current, both off (nA) | 0.027 | 1.596 | 0.058 |
| out current, hold high with pulses (nA) | 0.027 | 1.526 | 0.056 |
| supply current at s = 22 (uA) | 241 | 216 | 274 |
| hold settling (ns) | 111.9 | 175.8 | 69.4 |

Every s and level:

| s | out (V) | up / dn, typ (uA) | up / dn, slow (uA) | up / dn, fast (uA) | switching charge typ / slow / fast (fC) |
|---|---|---|---|---|---|
| 8 | 0.3 | 20.50 / 20.46 | 18.65 / 18.31 | 22.91 / 23.02 | −0.89 / +0.49 / −1.85 |
| 8 | 0.6 | 20.56 / 20.51 | 18.62 / 18.30 | 23.07 / 23.09 | −1.54 / −0.42 / −0.92 |
| 8 | 0.9 | 20.65 / 20.57 | 18.44 / 18.43 | 23.08 / 23.12 | −0.94 / −2.64 / +1.54 |
| 12 | 0.3 | 30.62 / 30.61 | 27.77 / 27.35 | 34.23 / 34.47 | −0.88 / +0.55 / −1.86 |
| 12 | 0.6 | 30.71 / 30.68 | 27.72 / 27.35 | 34.48 / 34.53 | −1.41 / −0.16 / −0.85 |
| 12 | 0.9 | 30.85 / 30.77 | 27.54 / 27.55 | 34.49 / 34.60 | −0.89 / −2.59 / +1.58 |
| 22 | 0.3 | 55.50 / 55.88 | 49.73 / 49.70 | 62.24 / 63.02 | −1.02 / +0.33 / −1.98 |
| 22 | 0.6 | 55.65 / 55.91 | 49.58 / 49.71 | 62.68 / 62.93 | −0.95 / +0.53 / −0.63 |
| 22 | 0.9 | 55.88 / 56.08 | 48.88 / 50.10 | 62.71 / 63.10 | −0.76 / −2.91 / +1.68 |

The pulsed mismatch now meets 1% at typical. At slow it is largest at 0.3 V for s = 8 and 12 (up high by 1.9% and 1.4%) and at 0.9 V for s = 22, where the up side runs short of headroom (up low by 2.5%, and 1.35 fC over 0.8 ns of overlap). The switching charge at typical is about −0.9 fC at every s, and at the slow and fast corners it follows the follower's offset (−10 mV at 0.9 V slow, −3.4 mV at 0.3 V fast). The bench reads it with out on the 10 Ohm holder, which at the switching edges is much stiffer than the filter, and with the holder behind 1 kOhm the same cycle gives −0.27 fC at s = 8, 0.6 V (pump-offset.md).

The spur bench on the same commit reads a static offset of +19.4, +4.7 and −1.6 ps at typical, −21.7, −4.7 and +106.7 ps at slow and +70.0, +21.4 and −12.4 ps at fast (0.3, 0.6 and 0.9 V), and a reference spur of −55.2, −56.2 and −49.9 dBc. The loop bench's settling run at typical locks 17.0 ps from the reference edge, and the model bench's least phase margin falls from 54.9° to 48.7° (pump-offset.md). The bench takes about 3.5 CPU minutes a corner (213 s at fast).
