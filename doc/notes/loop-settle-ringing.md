# Settling run ends with a static phase offset, not ringing

Outcome: with the ring fit's measured varactor capacitance on the stand-in (the third attempt below), `.ci/run` on commit 5bd1103 gave 37.7 ps at typ (settled within 50 ps from 1.70 us), 34.7 ps at slow and 82.3 ps at fast, so lock_typ is met and lock_corners stays pending at fast. The pump's part of the offset is still there.

With the stop at 2.5 us and a 100 ps maximum step, the settling run calibrated at typ from band 15 to band 16 (residues -4, -1, +2, released at 1.13 us) and at slow from band 9 to band 10 (residues -6, +2, -1). It ended 135 ps off at typ, 236 ps off at slow and 88 ps off at fast (band 23 to 24 in two counts, released at 0.77 us), against 50 ps over the last ten reference cycles. The first run, stopped at 2.0 us, ended 359 ps off at typ (loop-settle-stop.md). Those are the two recorded attempts at lock_typ.

The first reading of these runs, a loop still ringing after pull-in, was wrong. Read edge by edge, the typ run pulls in from the hold level (vctrl 0.595 V) towards the lock point (0.519 V), overshoots once to -855 ps at 1.27 us, and then creeps back with the slow tail of the filter zero (R1 C1 = 210 ns). From 2.0 us to 2.5 us the error stays between -126 ps and -135 ps, with the feedback edge early, and vctrl moves by under 1 mV. The loop is locked with a static phase offset of about -135 ps, and a longer run would not remove it.

Runs made to find the offset (benches/loop.py code driven by a development script, typ corner, band 16, s = 17, ring and divider as the fitted stand-in, counter as its stand-in, no calibration, 1.5 us):

| PFD | pump | phase error over the last ten cycles |
|---|---|---|
| transistors | transistors | -136 ps to -142 ps |
| stand-in, 0.4 ns overlap | transistors | -61 ps |
| transistors | ideal steered currents | -48 ps to -25 ps, varying by about 50 ps from cycle to cycle |

In the first of these runs, in lock, up rises 247 ps after the reference edge and dn 232 ps after the feedback edge, and both fall together on the reset. The up pulse is 817 ps long and the dn pulse 962 ps. So the transistor pump balances an up pulse 145 ps shorter than its dn pulse, which means that it delivers about 6 fC more per cycle on up than on dn for equal pulses at 42.5 uA. The offset scales roughly with the overlap (61 ps at 0.4 ns, about 136 ps at 0.8 ns), as a current difference while both switches are on would.

The pump bench's own lock pattern (equal up and dn pulses from kit inverters, out held at 0.52 V, s = 17) gives a much smaller net charge once the pump has settled: -1.0 fC at 0.4 ns overlap, +0.5 fC at 0.8 ns and +1.0 fC at 1.2 ns, read 1.5 us after the start. The pump's bias takes about 1 us to settle after power-up: its reference gate node carries about 17 pF (the current-source gates and a 5.5 pF decoupling cap_cmim) and is charged by the 10 uA reference, and the replica loop that sets the dn current follows it. During that time the dn current source is nearly off (its gate near 50 mV).

The settling run's ring stand-in had no capacitance on vctrl, while the transistor ring's varactors load it with 139 fF (slow) to 192 fF (fast), which the plan counts in C2. Development runs with the pump and PFD on transistors and a capacitor added on vctrl show the offset falling as C2 grows:

| added on vctrl | phase error over the last ten cycles |
|---|---|
| none | -146.6 ps |
| 150 fF | -81.0 ps |
| 150 fF, dummy node driven by an ideal follower of out | -83.0 ps |
| 300 fF | -56.0 ps |

So the offset grows with the ripple of vctrl within each cycle (the dn pulse leads, and its charge lands on C2 first), and the dummy amplifier plays no part in it. The third attempt at lock_typ is the settling run with the stand-in carrying the ring's vctrl capacitance, measured in the ring fit of each corner (fit_vctrl_cap_ff, 170 fF at code 16 at typ).

So the offset comes from the pump driven by the PFD's own output edges and the ripple on vctrl, and not from the PFD alone (its up to dn skew is 2.7 ps in the pfd bench) or from the filter. The mechanism inside the pump is not yet pinned down. The remaining candidate is the charge that the large current-source drain node of the up side (31 units of w = 20 um) exchanges with out when out has dipped under the dn pulse, with edges from the PFD's flops, which are slower than those of the bench's inverters (ideal 50 ps edges at the pump's inputs gave -105 ps against -146 ps). The fix is a pump change, such as a cascode that isolates the current-source drains from the switches, or a larger C2 with C1 scaled to keep the loop's phase margin, checked by a pump bench case driven by the PFD itself with the filter's own C2 on out. lock_typ and lock_corners stay pending with these figures.

A run with an ammeter in series with the pump's output (same set-up, 150 fF added, trap) shows the current into vctrl within one locked cycle. Between pulses pu sits 55 mV above out and pn 43 mV below it, since the transmission gates to the dummy node drop about 50 mV at 42.5 uA. When up switches on while dn is already on, the current swings to -79 uA for about 100 ps, most likely the gate feedthrough of the 8 um pMOS switch (not separated from the other devices in this run). When both switch off it swings to +49 uA, and trap integration then rings, the sign alternating at every 100 ps step, for about 1.2 ns. The net charge per cycle is -0.05 to -0.1 fC, so the loop balances these transients rather than equal pulses. With gear integration at the same step, the offset is -59 ps against -77 to -81 ps with trap. Part of the figure is therefore numerical. The settling run should move to gear and a finer step near lock before it is judged again; the pump's feedthrough and drop are the circuit's part.
