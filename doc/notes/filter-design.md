# Loop filter

The loop filter (circuits/loop_filter.sch) is a passive second-order filter on out, the vctrl node. R1 (rppd, w=1u l=136u, 35 kOhm at typical) in series with C1 (four cap_cmim plates of 31.6 um, 5.97 pF) runs from out to gnd, and C2 runs directly from out to gnd. C2 is built from 20 fF cap_cmim units (w=l=3.6u) whose count m sets its value. With m = 6 it is 120 fF, which together with the ring's varactor load on vctrl (about 100 to 160 fF) and the pump's output gives about 250 fF. If the ring bench reports another varactor capacitance, only m of C2 changes.

With 250 fF in total, the zero is at 0.76 MHz, the pole at 19 MHz and C1/C2 is about 24.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.2 V | mid-rail divider and hold switches |
| gnd | supply | 0 V | |
| hold | input | CMOS, high = hold | ties out and the C1 node to mid rail |
| out | in/out | 0.3 to 0.9 V in lock | vctrl |

## Hold

While hold is high, an rppd divider of two 3 kOhm halves, switched on at both ends by a pMOS and an nMOS, sets a mid-rail node at about vdd / 2. Two transmission gates tie it to out (4 um nMOS, 8 um pMOS) and to the node between R1 and C1 (12 um and 24 um). The second switch is needed because C1 charged through R1 alone has a time constant of 210 ns. The divider then draws about 190 uA. With hold low it is off and the mid node floats, so the open switches have no path to leak into.

The out switch is kept small because its charge at release lands on the 250 fF of out before R1 spreads it over C1.

## Results

From benches/pump.sp, with the pump (also in hold) and a 130 fF varactor estimate on out, starting with out and the C1 node at 0 V and at 1.2 V. The settling time is the later of the two nodes to stay within 10 mV of the final level.

| figure | typ | slow | fast |
|---|---|---|---|
| mid-rail level on out (V) | 0.595 | 0.565 | 0.628 |
| settling from either rail (ns) | 64 | 83 | 50 |

The level follows vdd and stays near the middle of the 0.3 to 0.9 V control window. Settling is within the 0.2 us start-up at every corner. Two crossings were run once outside CI. At the slow corner with -40 C settling took 150 ns, which leaves less margin and was not analysed further. At the fast corner with 125 C and 1.14 V it took 50 ns, with the mid level at 0.569 V.
