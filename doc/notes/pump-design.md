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

## Dummy follower

The follower is a two-stage amplifier in unity feedback, with out on its non-inverting input and the dummy on the other. It holds the dummy within 0.15 mV of out from 0.3 to 0.9 V at every corner (development deck, out forced, s = 17, both pulses off), where the previous single-stage follower left up to 10 mV at slow.

| device | size | purpose |
|---|---|---|
| MNA1, MNA2 | lv nMOS 16 um / 0.5 um | input pair for 0.6 to 0.9 V, tail MNAT of 8 vbn0 units (23 uA) |
| MPA1, MPA2 | lv pMOS 32 um / 0.5 um | input pair for 0.3 to 0.6 V, tail MPAT of 8 up units (22 uA) |
| MPA3, MPA4 | lv pMOS 10 x 2.5 um / 0.25 um | fold mirror at the top, gates on the mirror node |
| MNA3, MNA4 | lv nMOS 10 vbn0 units | fold sinks (27 uA each) |
| MPAC3, MPAC4, MNAC3, MNAC4 | hv 8 x 8 um (pMOS l = 0.5 um, nMOS l = 1 um) | cascodes of the fold on vcasp and vcasn, for output resistance |
| MPAO | lv pMOS 18 x 2.5 um / 0.25 um | common-source output onto the dummy |
| MNAO | lv nMOS 18 vbn0 units | output sink (57 uA), gate on vbn0 through 53 kOhm (RAB) and on drive through 0.6 pF (CAB) |
| CAC, RAZ | 1.5 pF, 2.1 kOhm | Miller compensation from drive to the dummy, zero in the left half plane |
| CDUM | 2.4 pF | dummy reservoir |

The first stage is a complementary folded cascode. Both input pairs fold into one mirror branch and one output branch (drive), and the cascodes sit on the pump's own cascode gates. The output device MPAO is built from the units of the fold mirror and runs at its current density, because 18 units carry the sink's 18 units of current. At balance drive therefore rests at the level of the mirror node, and the first stage has no systematic offset from unequal drain voltages. A single stage with its cascodes at the dummy does not work here: at 125 C and 1.14 V each device needs about 0.15 V to saturate, and at 0.9 V the top cascode and its source have 0.24 V between them (pump-offset.md, attempt 9).

The sink's gate follows drive through CAB in fast steps, so the output stage pulls as well as pushes during the bench's single-sided pulses, while RAB sets its DC current from vbn0. With 2.4 pF on the dummy, the dummy moves by 13 to 20 mV in those pulses at s = 8 and by 34 to 54 mV at s = 22 (typical, 0.3 V). Its recovery reaches out through the gate capacitance of the out-side input pair, and with 0.6 pF and a class-A sink the pulsed mismatch read 1.3% at typical against 0.63% in DC.

A 20 mV step of out (development deck, s = 17, both pulses off) settles with at most 3% overshoot at typical and slow and 6% at fast. The dummy is within 1 mV of out 10 ns after the step at fast and at typical from 0.3 to 0.6 V, 20 ns after it at 0.9 V typical and at 0.3 and 0.6 V slow, and about 25 ns after it at 0.9 V slow, where only the nMOS pair conducts. Every device stays within the supply, so no lv device sees more than 1.26 V.

## Results

From benches/pump.sp on the schematic with the bias cell as reference. out is held at each level by a 1 nF bench capacitor behind an ammeter, with the loop filter and 0.9 pF for the ring connected. Up and dn are averaged over 3.5 ns of a 6.8 ns single-sided pulse (up leading, then dn leading). The error is relative to s x Iref / 4, and the mismatch is |up − dn| over their mean, both the worst over s = 8, 12, 22 and out = 0.3, 0.6, 0.9 V. The switching charge is the net charge of a lock cycle at zero overlap, 2 Q(0.8 ns) − Q(1.6 ns).

Runs of 55355ec with `signoff sim signoff/blequa.toml pump --corner C`, schematic, with the charge tolerance of 1e-17 C (pump-offset.md):

| figure | typ | slow | fast |
|---|---|---|---|
| Iref from the bias cell (uA) | 10.25 | 9.16 | 11.49 |
| ipump node (V) | 0.833 | 0.803 | 0.902 |
| up / dn at s = 8, out = 0.6 V (uA) | 20.84 / 20.72 | 18.84 / 18.48 | 23.40 / 23.28 |
| up / dn at s = 12, out = 0.6 V (uA) | 31.17 / 30.96 | 28.07 / 27.62 | 34.98 / 34.79 |
| up / dn at s = 22, out = 0.6 V (uA) | 56.61 / 56.32 | 50.30 / 50.21 | 63.69 / 63.28 |
| largest error against s x Iref / 4 (%) | 1.65 | 2.84 | 1.76 |
| largest up/dn mismatch, pulsed (%) | 0.79 | 2.35 | 0.76 |
| switching charge, worst level (fC) | 0.28 | 1.41 | 0.24 |
| net charge of a cycle with 0.8 ns overlap, worst level (fC) | 0.26 | 1.30 | 0.18 |
| out current, both off (nA) | 0.026 | 1.595 | 0.056 |
| out current, hold high with pulses (nA) | 0.025 | 1.525 | 0.055 |
| supply current at s = 22 (uA) | 245 | 221 | 277 |
| hold settling (ns) | 111.2 | 175.6 | 68.7 |

Every s and level:

| s | out (V) | up / dn, typ (uA) | up / dn, slow (uA) | up / dn, fast (uA) | switching charge typ / slow / fast (fC) |
|---|---|---|---|---|---|
| 8 | 0.3 | 20.81 / 20.65 | 18.84 / 18.40 | 23.35 / 23.23 | +0.10 / −0.02 / −0.23 |
| 8 | 0.6 | 20.84 / 20.72 | 18.84 / 18.48 | 23.40 / 23.28 | −0.21 / 0.00 / −0.18 |
| 8 | 0.9 | 20.79 / 20.69 | 18.80 / 18.54 | 23.27 / 23.22 | −0.05 / −0.68 / +0.07 |
| 12 | 0.3 | 31.11 / 30.87 | 28.07 / 27.51 | 34.92 / 34.70 | +0.11 / −0.15 / −0.22 |
| 12 | 0.6 | 31.17 / 30.96 | 28.07 / 27.62 | 34.98 / 34.79 | −0.13 / +0.20 / −0.14 |
| 12 | 0.9 | 31.07 / 30.94 | 27.93 / 27.71 | 34.79 / 34.72 | −0.06 / −0.91 / +0.12 |
| 22 | 0.3 | 56.50 / 56.17 | 50.37 / 49.99 | 63.59 / 63.11 | +0.06 / −0.79 / −0.21 |
| 22 | 0.6 | 56.61 / 56.32 | 50.30 / 50.21 | 63.69 / 63.28 | +0.28 / +0.90 / +0.04 |
| 22 | 0.9 | 56.31 / 56.36 | 49.50 / 50.38 | 63.31 / 63.24 | −0.16 / −1.41 / +0.24 |

The mismatch and the switching charge meet their rows at typical and fast. At slow the mismatch is the pump's own: a DC run of the same pump with out forced gives up 2.05% above dn at s = 8 and 0.3 V, against 2.35% pulsed. The switching charge at slow is worst at 0.9 V (−1.41 fC at s = 22), where the follower is still recovering from the bench's single-sided pulses when the lock cycles start (the dummy is 3 mV low 22 ns after the last of them). With an ideal dummy the same bench reads +0.55 fC there and +0.84 fC at 0.6 V, so the row stays open at slow with any follower. The pulsed currents read 0.1 to 0.2 uA above their DC values, because the dummy's recovery in the single-sided pulses reaches out through the gate capacitance of the out-side input pair.

The spur bench on the same commit reads a static offset of +18.1, +6.6 and −0.1 ps at typical, +8.2, −9.8 and +3.8 ps at slow and +28.6, +10.1 and −0.2 ps at fast (0.3, 0.6 and 0.9 V), and a reference spur of −55.5, −55.7 and −51.9 dBc. The offset at typical 0.3 V is mostly the PFD's wider dn pulse, and the miss at fast 0.3 V is the PFD and the gates' own charge (pump-offset.md, attempt 10). The model bench at typical on the same circuit gives a least phase margin of 47.1° against 48.7° before, because the follower's tracking lag slows the last part of the pump's response to a phase step (pump-offset.md, attempt 10). The bench takes about 2.2 CPU minutes a corner.
