# Charge pump

The pump (circuits/pump.sch) is a current-steering charge pump of sg13_lv MOS devices at vdd. Its current is a binary multiple of a unit that is one quarter of the bias cell's pump reference, so Icp = s x Iref / 4, which is 2.5 uA x s at the nominal 10 uA. The scale s = s[4:0] runs from 0 to 31, and s = 8 gives the specification's 20 uA. Both currents run at all times and are steered either to out or to a dummy node that a unity-gain buffer holds at the voltage of out. A replica loop sets the dn current equal to the up current at the present out voltage.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.2 V | every device |
| gnd | supply | 0 V | |
| ipump | bias | 0.67 to 0.88 V | the bias cell sinks Iref from this node into a diode-connected pMOS of the pump |
| up, dn | input | CMOS | from the PFD, both high for 0.4 to 1.3 ns in lock |
| s0 to s4 | input | CMOS, static | pump scale, s0 is the LSB |
| hold | input | CMOS, high = off | steers both currents to the dummy node |
| out | output | 0.25 to 0.95 V | vctrl, the loop filter node |

## Current sources

The reference is a diode-connected pMOS of four units (w=20u l=2u ng=4 each) that carries Iref from vdd into ipump. The up sources are the same unit in binary groups of 1, 2, 4, 8 and 16 units. A group is enabled by connecting its gate line to ipump through a minimum pMOS pass device, and disabled by pulling the line to vdd. The s bits are static, so the pass devices carry no current. The 2 um length keeps the up current within about 3% over the out range, and the low current density keeps the source in saturation with 0.15 V across it at the slow corner.

The dn sinks are nMOS units (w=2u l=2u) in the same binary groups, switched between vbn and gnd in the same way. The lv nMOS has a low output resistance at any practical length (a plain mirror changes by about 15% over the out range), so vbn is not a simple mirror of the reference. It is the gate of a diode-connected nMOS of four units (MNVB) that receives 10 uA from a pMOS copy of the reference plus the output current of the replica amplifier.

Each dn group also has an nMOS in series with its source, gated by its s bit, because a disabled lv nMOS unit leaks about 1.5% of a unit's current at 125 C on the fast process. The replica's dn units carry the same series device, always on.

## Replica loop

A replica branch (four up units, a transmission gate, the node rep, a transmission gate and four dn units on vbn) carries the same current density as the pump. An amplifier with an nMOS and a pMOS input pair compares rep with out, and each pair's differential current is mirrored into the vbn diode. The loop therefore moves vbn until the replica's dn current equals its up current with rep at the voltage of out, and the pump's own dn units then match its up units at that voltage. Having both input pairs lets it work from 0.25 to 0.95 V, and feeding the diode node keeps vbn within reach at either end of that range. The 4 pF on rep is the dominant pole. A 20 mV step of out settles within 5 mV in 60 to 150 ns over the corners, without ringing.

The amplifier sees out through a long pMOS and nMOS pseudo-resistor and 0.5 pF. A pulse on out otherwise drags vbn along, and the dn current of the next pulse is then wrong by several percent. With the filter, the loop follows the slow movement of vctrl only. The dn current is still wrong when vctrl moves by more than about 0.1 V within 100 ns, which only happens early in pull-in. After a 0.6 V rise of out within a nanosecond, vbn sits near 0.05 V for about 250 ns and the dn current nearly stops. A fall drives it the other way, and it takes up to 390 ns to settle.

The replica's transmission gates are scaled for s = 12, so the dn current is slightly high at s = 8 (up to 1.5%) and slightly low at s = 22.

## Steering and dummy buffer

Each of the four switches (up to out, up to dummy, out to dn, dummy to dn) is a transmission gate of an 8 um pMOS and a 3 um nMOS, because a single device drops several hundred mV at the end of the out range where its gate drive vanishes. The drop is below 30 mV at 55 uA over the range.

Each input goes through a NAND with the inverted hold, and the NAND output drives one switch of a pair through an inverter and the other through an always-on transmission gate of matching delay. The up and dn paths are identical, so up and dn reach their switches at the same time.

The dummy buffer is a unity-gain amplifier with an nMOS and a pMOS input pair, each with a 60 uA tail, whose mirror outputs are tied to the dummy node. A 1.2 pF reservoir on the dummy carries it through short single-sided pulses. Its offset is +7 mV at out = 0.25 V and -14 mV at 0.95 V, and it sources or sinks up to about 110 uA near mid rail and about 55 uA at the ends of the range, where only one pair conducts. During a long single-sided pulse at large s the dummy drifts by up to 0.1 V, which the measured currents below include.

Decoupling of 4 pF on ipump (to vdd) and 1 pF on vbn keeps the switching of the large up and dn drains from moving the bias lines.

## Results

From benches/pump.sp on the schematic with the bias cell (circuits/bias.sch) as reference. The out node is held at each level by a 1 nF bench capacitor behind an ammeter, with the loop filter and a 130 fF estimate of the ring's varactor load connected. Currents are averaged over 3.5 ns of the third of three 6.8 ns pulses at a 10 ns period, ending in a 0.8 ns overlap. The error is relative to s x Iref / 4, and the mismatch is |up - dn| over their mean, both the worst over s = 8, 12, 22 and out = 0.25, 0.6, 0.95 V.

| figure | typ | slow | fast |
|---|---|---|---|
| Iref from the bias cell (uA) | 10.25 | 9.15 | 11.49 |
| ipump node (V) | 0.804 | 0.768 | 0.877 |
| up / dn at s = 8, out = 0.6 V (uA) | 20.55 / 20.70 | 18.26 / 18.41 | 23.33 / 23.48 |
| up / dn at s = 12, out = 0.6 V (uA) | 30.82 / 30.86 | 27.37 / 27.42 | 34.99 / 35.07 |
| up / dn at s = 22, out = 0.6 V (uA) | 56.40 / 55.73 | 50.06 / 49.52 | 64.05 / 63.56 |
| largest error against s x Iref / 4 (%) | 2.9 | 4.4 | 2.9 |
| largest up/dn mismatch (%) | 1.2 | 1.8 | 1.0 |
| out current, both off (nA) | 0.34 | 3.0 | 0.92 |
| out current, hold high with pulses (nA) | 0.37 | 2.8 | 0.96 |
| net charge per cycle in lock, worst level (fC) | 7.1 | 8.1 | 6.3 |
| supply current at s = 22 (uA) | 258 | 229 | 292 |

The absolute current follows Iref, which the bias cell makes inversely proportional to the rppd sheet, so that Icp x R1 stays nearly constant. Against the nominal 2.5 uA x s, Icp is therefore 7% to 13% low at the slow corner and 13% to 18% high at the fast corner. Only the error against the reference is the pump's own.

The net charge in lock comes from the transmission gates and the dummy offset, and it does not scale with s. It is about 6 to 8 fC at out = 0.25 V, below 1 fC near 0.6 V and about -3 fC at 0.95 V. The loop cancels it with a static phase offset of Q / Icp (about 0.35 ns at s = 8 and 0.13 ns at s = 22 at the low end of the range), and the spur bench must include it.

The bias cell must keep its ipump current from 0.65 to 0.9 V, the range that this node covered over the corners and the two crossings. The pump's supply current includes Icp itself, which flows through the dummy whenever out is not being pumped.

The bench takes about 5 minutes a corner. Two crossings were run once with `signoff sim --at`, outside CI.

| figure | slow at -40 C | fast at 125 C, 1.14 V |
|---|---|---|
| Iref (uA) | 9.41 | 11.18 |
| ipump node (V) | 0.671 | 0.853 |
| largest error against s x Iref / 4 (%) | 5.5 | 3.5 |
| largest up/dn mismatch (%) | 2.0 | 1.5 |
| out current, both off / hold (nA) | 0.05 / 0.25 | 12.3 / 10.7 |
| net charge per cycle in lock (fC) | 6.5 | 8.7 |
| hold settling (ns) | 150 | 50 |
