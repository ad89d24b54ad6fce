# Loop filter

The loop filter (circuits/loop_filter.sch) is a passive second-order filter on out, the vctrl node, with a hold circuit that sets out to one of three levels. R1 (rppd, w = 1 um, l = 66 um) in series with C1 (eight cap_cmim plates of 32.4 um) runs from out to gnd, and C2 (five 20 fF cap_cmim units) runs from out to gnd. The ring's varactors add about 0.4 pF to C2, so the total is about 0.52 pF and C1/C2 is about 24. With s near 17 to 20 the loop's crossover lies near 3.5 MHz. If the ring reports another vctrl capacitance, only the count of C2 units changes.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.2 V | hold buffer and control inverters |
| gnd | supply | 0 V | |
| ihold | bias | about 0.9 V | about 50 uA from the bias cell into the hold ladder |
| hold | input | CMOS, high = hold | holds out and the R1/C1 node at the selected level |
| edge | input | CMOS | low: 0.6 V; high: a window edge |
| high | input | CMOS | with edge high, high selects 0.9 V and low selects 0.3 V |
| out | in/out | 0.3 to 0.9 V in lock | vctrl |

## Hold levels

ihold flows into a ladder of three equal rppd segments (w = 1 um, l = 23.3 um, about 6 kOhm each) to gnd, so the taps sit at one, two and three thirds of ihold times the ladder. The bias cell makes ihold from 3 Vbe/R and 2 PTAT units, with R an rppd resistor, so each level is a resistor ratio times a temperature-flat voltage. The ladder draws ihold at all times. Two levels of transmission gates select the tap (high picks the top or bottom tap, edge picks that or the middle one), and they only carry gate current.

A follower with an nMOS and a pMOS input pair drives a hold bus from the selected tap. Its tails run only while hold is high, at twice a reference current set by a 30 um rppd resistor from vdd, and the filter then draws 0.35 to 0.43 mA from vdd at typical (development deck). The bus is tied to out through a 4 um / 8 um transmission gate and to the R1/C1 node through an 8 um / 16 um gate, so C1 charges without R1 in the way. When hold falls, both gates open and the tails turn off, so the bus floats and there is no path for a leakage current into out.

## Results

From benches/pump.sp on the schematic (the pump in hold, 0.4 pF for the ring on out, and the bias cell as the source of ihold), starting with out and the R1/C1 node at 0 V and at 1.2 V. The settling time is the later of the two nodes to stay within 10 mV of the final level.

| figure | typ | slow | fast |
|---|---|---|---|
| hold level, edge low (V) | 0.614 | 0.610 | 0.616 |
| hold level, edge high and high high (V) | 0.909 | 0.899 | 0.915 |
| hold level, edge high and high low (V) | 0.319 | 0.319 | 0.319 |
| settling, worst of six starts (ns) | 81.5 | 126.8 | 50.6 |

The run is `signoff sim signoff/blequa.toml pump --corner C` on 44bfedb. The levels lie up to 19 mV from 0.3, 0.6 and 0.9 V, from the ladder's current and the follower's offset. The hold levels need not be exact.

The component values were measured on the kit models in a separate AC and DC deck (not a CI bench):

| component | typ | slow | fast |
|---|---|---|---|
| R1 (kOhm) | 17.03 | 19.10 | 15.19 |
| C1 (pF) | 12.64 | 13.90 | 11.38 |
| C2, own (fF) | 100.1 | 109.8 | 90.3 |
| ladder segment (kOhm) | 6.06 | 6.78 | 5.41 |

When hold falls, out moves by what the opening gates inject. A development deck with the filter, the bias cell and 0.4 pF on out (no pump) held each level, released it, and compared the average of out from 200 to 300 ns after release with the held level: +0.08 to +0.56 mV over the three levels and corners, already spread over C1. The pump bench reads the released filter and the idle pump together as out current of 0.055 nA at typical, 1.5 nA at slow (125 C) and 0.059 nA at fast (leak_off_max_na, 44bfedb).
