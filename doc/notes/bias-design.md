# Bias cell

The bias cell (circuits/bias.sch) sets every tail current of the HBT and CML blocks, the cascode base voltage and the pump reference. Its currents are a nearly temperature-independent voltage divided by an rppd resistor. The CML swings (tail current times an rppd load) and the loop's Icp x R1 are therefore resistor ratios times that voltage, and they hold over process, supply and temperature.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vcc | supply | 2.5 V | core, mirrors and outputs |
| vdd | supply | 1.2 V | enable inverter, start-up pull-down gate and the core cascode bases |
| gnd | supply | 0 V | |
| en | input | CMOS, high = on | with en low every branch is off |
| vbn | output | about 0.93 V at typical | gate of the hv tail unit (sg13_hv_nmos w=20u l=1u ng=4) |
| vcas | output | about vcc - 0.23 V with 30 uA load | bases of the npn13G2 cascodes |
| ipump | output | sinks 10.2 uA at typical | reference for the pump, valid from 0.4 to 1.1 V |
| vbt | output | about 0.92 V at typical | gate of the hv tail unit carrying a PTAT current, for the ring's tails and followers |
| ihold | output | sources about 50 uA from vcc | temperature-flat current for the loop filter's hold ladder |

## Reference

A self-biased delta-Vbe core (npn13G2 Nx=1 against Nx=8 with a 27.5 um rppd in the emitter, hv pMOS mirror) gives a PTAT current of about 8 uA a unit. A second loop forces the Vbe of a Nx=1 device across a 119 um rppd (Q3, MN4), so its current is Vbe/R. Both currents are mirrored by equal hv pMOS units (w=4u l=1u) and summed as 6 Vbe/R units and 4 PTAT units. With these two resistor lengths the sum times the rppd value is flat over temperature. The same 6 to 4 ratio feeds the pump reference, so the pump current has the same temperature behaviour as the tails.

The vbn output is the gate of a diode-connected copy of the exact tail unit carrying the summed current, decoupled by 0.6 pF of cap_cmim. One unit at vbn carries 97 uA with its drain at 0.45 V and 104 uA at 1.3 V at typical.

The vbt output is the gate of a second diode-connected tail unit (MNVT) fed by 12 units of the PTAT mirror alone, decoupled by a 20 um x 20 um cap_cmim and pulled to ground by an hv nMOS with en low. Its current is proportional to absolute temperature, so the ring's stages keep a swing and a follower output resistance in fixed proportion to the thermal voltage (ring-design.md). The ihold output sources 3 Vbe/R units and 2 PTAT units from vcc through hv pMOS copies, the 6 to 4 mix of the flat outputs at half the count, so that a hold level in the filter's rppd ladder is a resistor ratio times a temperature-flat voltage.

The pump sink is a cascoded lv nMOS mirror (5 to 1) whose cascode gate is lifted 0.2 V by a 15 um rppd in the diode branch. Its current changes by 0.5% between 0.5 V and 1.0 V on the ipump node.

The vcas output is vcc minus 200 uA (two tail units at vbn) in a 1 kOhm rppd, decoupled to vcc with 1.35 pF. The drop is again a resistor ratio times the reference voltage. A base current of 30 uA lowers vcas by about 30 mV.

## Headroom and device limits

The collectors of Q2 and Q3 are cascoded by npn13G2 devices whose bases sit at vdd, which keeps every npn13G2 below 1.1 V Vce in operation. Wide weak-inversion MN4 keeps the gate node of the Vbe/R loop low. All lv devices sit on nodes below vdd or on the ipump node.

## Enable and start-up

An lv inverter and an hv cross-coupled level shifter turn en into vcc-level controls. With en low the two mirror gates are pulled to vcc, vbn and the pump reference are pulled to ground, and series hv nMOS switches open the Q2C and Q3C collectors so that no npn13G2 sees more than about 1 V. The cell then draws well under 1 uA.

The start-up senses the core current with one pMOS unit on the PTAT mirror against a weak pull-down. While the core is off, an hv NOR gate drives two nMOS kicks that pull both mirror gates down. Once the sense node rises, the kick is released. The kick is also held off while en is low.

## Results

Figures are from benches/bias.sp on the schematic at the signoff corners (`signoff sim signoff/blequa.toml bias --corner X`, commit a463f8d). Start-up is the time after which the unit and pump currents stay within 2% of their final values, counted from the start of a 10 ns supply ramp and from the rising edge of en. The PTAT unit is one tail unit at vbt with its drain at 0.6 V, and ihold runs into 0.6 V.

| figure | typ | slow | fast |
|---|---|---|---|
| start from supply ramp (ns) | 31.0 | 56.6 | 45.4 |
| start from en (ns) | 42.2 | 39.4 | 40.0 |
| unit current at 0.45 V / 1.3 V (uA) | 97.1 / 104.3 | 86.4 / 92.7 | 108.9 / 117.4 |
| PTAT unit at -40 C / 125 C (uA) | 70.3 / 119.6 | 63.4 / 107.7 | 78.5 / 133.7 |
| PTAT unit at the corner (uA) | 90.7 | 107.7 | 78.5 |
| ihold at the corner, -40 C / 125 C (uA) | 51.1, 51.6 / 49.9 | 45.5, 47.0 / 45.5 | 57.2, 57.2 / 55.3 |
| ipump at 0.5 V / 1.0 V (uA) | 10.21 / 10.27 | 9.10 / 9.18 | 11.45 / 11.50 |
| vcas with 30 uA load (V) | 2.266 | 2.142 | 2.389 |
| Icp x R1 proxy, ipump times a copy of R1 (V) | 0.3587 | 0.3595 | 0.3584 |
| same at -40 C / 125 C (V) | 0.3587 / 0.3587 | 0.3594 / 0.3595 | 0.3584 / 0.3590 |
| supply current, on / off (uA) | 565 / 0.0001 | 532 / 0.003 | 611 / 0.0002 |
| largest npn13G2 Vce (V) | 1.01 | 0.80 | 1.14 |

The PTAT unit grows by a factor of 1.70 from -40 C to 125 C at every corner, against 1.71 for absolute temperature. The supply current includes ihold and the 12 PTAT units of vbt, so it is higher than before those outputs were added. Start-up also got longer with them, at most 56.6 ns from the supply ramp at slow, within the 100 ns of the bias_startup row.

The R1 copy is the loop filter's rppd (1 um by 136 um, about 35 kOhm) at the ipump node's mid-range of 0.75 V. Icp x R1 moves by less than 0.3% over the three corners and by less than 0.2% from -40 C to 125 C at each of them. The unit current follows the rppd corner (+-10%), as intended, because the loads that it feeds follow it too. The crossings slow at -40 C, fast at 125 C and fast at 2.375 V were run once with `signoff sim --at`, before vbt and ihold were added, and started within 44 ns with Vce below 1.1 V. They have not been run again since.
