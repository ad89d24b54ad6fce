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

Each group's source or sink has its own hv cascode (pMOS 8 um / 0.5 um and nMOS 8 um / 1 um per unit), whose gate sits one rppd drop below vdd or above gnd: a cascode diode at unit density on top of 10 uA in a 38 um (pMOS side) or 60 um (nMOS side) rppd resistor. The sources then see about 0.1 V and the sinks about 0.15 V whatever the level of out, and the product of the reference current and the rppd drop holds over the corners.

The dn bias vbn comes from a copy of the up path (four up units, their cascode) into four dn units with their cascode, connected as a cascoded diode. Every device of the copy runs at the pump's own density and voltages, so the dn units match the up units without feedback from out.

## Steering and dummy

The cascodes of all groups meet at one node per side (pu and pn). Each node goes through a transmission gate (4 um pMOS, 1.5 um nMOS) to out and through an equal gate to the dummy. The cascodes and gates are kept narrow because their capacitance on pu and pn takes charge from out whenever one side switches after the other (pump-charge-sharing.md). Each input goes through a NAND with the inverted hold, and the NAND output drives one gate of a pair through an inverter and the other through an always-on pass gate of matching delay.

The dummy follower has an nMOS and a pMOS input pair, each with a tail of 24 bias units, whose mirror outputs meet at the dummy, and 1.2 pF on the dummy. Its feedback comes from an rppd tap between the dummy and a vdd/2 node, which cancels most of the follower's gain error (pump-dummy-offset.md).

## Results

From benches/pump.sp on the schematic with the bias cell as reference. out is held at each level by a 1 nF bench capacitor behind an ammeter, with the loop filter and 0.4 pF for the ring connected. Up and dn are averaged over 3.5 ns of a 6.8 ns single-sided pulse (up leading, then dn leading). The error is relative to s x Iref / 4, and the mismatch is |up − dn| over their mean, both the worst over s = 8, 12, 22 and out = 0.3, 0.6, 0.9 V. The switching charge is the net charge of a lock cycle at zero overlap, 2 Q(0.8 ns) − Q(1.6 ns).

Runs of 44bfedb with `signoff sim signoff/blequa.toml pump --corner C`, schematic:

| figure | typ | slow | fast |
|---|---|---|---|
| Iref from the bias cell (uA) | 10.25 | 9.16 | 11.49 |
| ipump node (V) | 0.833 | 0.803 | 0.902 |
| up / dn at s = 8, out = 0.6 V (uA) | 20.29 / 20.36 | 18.14 / 18.20 | 22.85 / 22.92 |
| up / dn at s = 12, out = 0.6 V (uA) | 30.42 / 30.54 | 27.16 / 27.25 | 34.27 / 34.38 |
| up / dn at s = 22, out = 0.6 V (uA) | 55.73 / 56.00 | 49.69 / 49.90 | 62.77 / 63.03 |
| largest error against s x Iref / 4 (%) | 1.53 | 5.32 | 1.41 |
| largest up/dn mismatch, pulsed (%) | 2.64 | 5.06 | 2.41 |
| switching charge, worst level (fC) | 1.40 | 3.09 | 1.85 |
| net charge of a cycle with 0.8 ns overlap, worst level (fC) | 1.67 | 5.15 | 1.86 |
| out current, both off (nA) | 0.055 | 1.520 | 0.059 |
| out current, hold high with pulses (nA) | 0.18 | 1.82 | 0.26 |
| supply current at s = 22 (uA) | 241 | 216 | 274 |
| cpu_s | 270 | 278 | 297 |

Every s and level:

| s | out (V) | up / dn, typ (uA) | up / dn, slow (uA) | up / dn, fast (uA) | switching charge typ / slow / fast (fC) |
|---|---|---|---|---|---|
| 8 | 0.3 | 20.28 / 20.82 | 18.20 / 18.68 | 22.76 / 23.31 | +0.78 / +1.45 / -0.35 |
| 8 | 0.6 | 20.29 / 20.36 | 18.14 / 18.20 | 22.85 / 22.92 | +0.16 / -0.04 / +0.18 |
| 8 | 0.9 | 20.34 / 20.41 | 17.34 / 18.25 | 22.85 / 22.94 | +0.61 / -2.23 / +1.85 |
| 12 | 0.3 | 30.40 / 31.10 | 27.26 / 27.94 | 34.11 / 34.86 | +0.91 / +1.74 / -0.36 |
| 12 | 0.6 | 30.42 / 30.54 | 27.16 / 27.25 | 34.27 / 34.38 | -0.15 / -0.25 / +0.04 |
| 12 | 0.9 | 30.51 / 30.62 | 26.30 / 27.38 | 34.27 / 34.44 | +0.68 / -2.40 / +1.85 |
| 22 | 0.3 | 55.67 / 56.53 | 49.90 / 50.69 | 62.41 / 63.54 | +1.40 / +2.21 / -0.46 |
| 22 | 0.6 | 55.73 / 56.00 | 49.69 / 49.90 | 62.77 / 63.03 | -1.37 / -1.46 / -0.63 |
| 22 | 0.9 | 55.92 / 56.19 | 48.47 / 50.24 | 62.78 / 63.19 | +0.89 / -3.09 / +1.84 |

The pulsed mismatch is largest at 0.3 V (dn high) and at 0.9 V at the slow corner (up low). A DC sweep of the same pump with one side on (development deck, not a CI bench) gives at most 0.36% at typical, 2.03% at slow (at 0.9 V, where the up side runs short of headroom) and 0.26% at fast over 0.3 to 0.9 V, so at typical and fast most of the pulsed figure comes from the dummy's droop during the bench's single-sided pulses (pump-bench.md). The switching charge follows the dummy follower's residual offset at the slow and fast corners (pump-dummy-offset.md).

The net charge and the offset come from the charge shared between the switched nodes and out (pump-charge-sharing.md, pump-dummy-offset.md). The bench takes 4.5 to 5.0 CPU minutes a corner.
