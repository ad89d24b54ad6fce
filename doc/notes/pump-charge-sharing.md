# Pump charge lost to the switched nodes

The steering switches of the pump connect two nodes, pu (up) and pn (dn), either to out or to the dummy. Each node carries the drains of its cascodes and switches, about 0.3 pF on each side. Whenever a node moves from the dummy to out, it takes C × (V(dummy) − V(out)) from out. In lock both nodes move at once and the dummy sits close to out, so the charge is small. When one side starts first, as after a phase step, its current lifts out by about I t / C2 before the other side switches, and the dummy buffer cannot follow within that time. The late side then takes C × ΔV(out) from out, which is a share C/C2 of the charge that the leading side has just delivered. With 0.3 pF against the filter's 0.52 pF that share is large, and it is not returned later.

The effect was isolated with up and dn driven from kit inverters (PWL sources), s = 17, typ, on the pump of c2a3596 without the cascode of its reference diode:

| drive | out | charge per 100 ps of extra up width |
|---|---|---|
| up ends later than dn | held by a source | 4.05 fC (40.5 uA) |
| up starts earlier than dn | held by a source | 4.04 fC (40.4 uA) |
| up ends later than dn | filter and 0.4 pF | 3.55 fC (35.5 uA), and 2.1 fC more in the cycle after a 400 ps extension |
| up starts earlier than dn | filter and 0.4 pF | 2.2 fC (22 uA), and 1.2 fC more in the cycle after a 400 ps extension |

The PFD always produces the second case, since the later edge starts the later pulse and the reset ends both. With the transistor PFD the spur bench measures the same loss as the slope of the cycle's charge against the feedback delay (pump_gain_v0pN_ua, 23 to 27 uA at typical against an Icp of about 40 uA).

A step of the feedback edge by 200 ps (the model bench's method, four periods in lock and sixteen after the step, the late and early runs differenced, normalised by 2.5 uA × s) gave, at typ, s = 19 and 0.6 V, with the transistor PFD and the filter of 393c9b6 (development deck):

| pump | first period | fifth | largest | sixteenth |
|---|---|---|---|---|
| previous pump (replica loop, 051cc84) | 0.59 | 0.79 | 0.91 | 0.83 |
| new pump (c2a3596 without the reference cascode) | 0.50 | 0.59 | 0.60 | 0.60 |

The previous pump carried its switched current on the large source drains themselves and a replica loop that follows out within 60 to 150 ns, which adds the slow part that the model measured (model-pump-lag.md); with the larger C2 of the new filter its first period is 0.59 where the model bench found 0.42 with the old filter. The new pump has no loop in the current path, and its response is nearly flat after the first period, so what remains is mainly a loss of gain. The new pump's Icp at typical was 0.91 of 2.5 uA × s in that version, so it delivers about 0.55 to 0.66 of its own current for a phase step.

## Attempts

1. Saturated steering, the cascode gate switched between its bias and vdd, so that no node moves between out and the dummy. The gate charge of the steering devices is dumped into the bias node at every edge (about 2 C_gate ΔV per cycle, far more than the 10 uA bias can return), and the bias rose until the up current collapsed to 1.6 uA.
2. Cascodes at fixed gates with full-swing transmission gates after them (the present pump). The switched node is then the cascode drains, still about 0.3 pF because the hv cascodes are wide for headroom at 0.9 V and 1.14 V.
3. Finger count 4 on the cascodes (drain sharing) raised the charge of the ideal-dummy case from 1.6 to 2.1 fC at 0.3 V and was dropped.
4. Cascodes of half the width (8 um per unit on both sides) and transmission gates of 4 um / 1.5 um, kept in 44bfedb. At typical the charge per 100 ps of early up width with the filter rose from 2.2 to 3.2 fC (32 uA of 40.5 uA), and the spur bench's lock offsets fell from −105, −44 and −174 ps to −42, +39 and −45 ps at 0.3, 0.6 and 0.9 V (development runs of the same decks). The price is headroom at the slow corner: the DC mismatch with one side on rose from 0.86% to 2.0% at 0.9 V.

The loss shrinks with C/C2, and the remaining 20% still sets most of the offset. A further step needs either less capacitance on the switched nodes at the same headroom or a larger C2 with C1 and Icp scaled to keep the loop, and the model should take the pump's measured step response from its own bench.
