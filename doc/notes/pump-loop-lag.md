# Extra lag of the first loop

The settling run of 051cc84 rang at about 3.3 MHz with a damping near 0.35, where a linear loop with its measured Kvco (386 MHz/V), Icp (42.5 uA), R1 (35 kOhm), C1 (6 pF) and C2 (0.29 pF) has no complex pole. The loop was rebuilt in a development deck with that run's parts: the transistor PFD, the pump of 051cc84, its filter with 120 fF of its own and 170 fF for the ring, and the settling run's ring and divider stand-in linear in vctrl (N = 20). The loop was released near its lock point, and the reference edge moved 200 ps later at 300 ns. Feedback minus reference edge time, every third reference edge (typ, trap, 20 ps largest step):

| time (ns) | 305 | 335 | 365 | 395 | 425 | 455 | 485 | 515 | 545 | 575 | settled |
|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor pump (ps) | −169 | −108 | −34 | +31 | +65 | +58 | +29 | −9 | −33 | −42 | −41.5 |
| ideal pump, same PFD and filter (ps) | −157 | −58 | +14 | +43 | +42 | +31 | +31 | +20 | +5 | +1 | +5 |

With an ideal pump (the settling run's current-source model) the overshoot is 21% and the ringing is gone. With the transistor pump the first periods recover about half as much, and the loop then overshoots by a third and rings at about 3.3 MHz. The cause is the pump: its charge for a phase step arrives partly in the step's own period and partly over the following 100 ns, which is the response the model bench measured (model-pump-lag.md). Two mechanisms give that shape. The switched nodes of the previous pump were the large source drains, and when the late side switches onto out it takes back a share of the charge that the early side has just delivered (pump-charge-sharing.md). The replica loop that set the dn current then followed out within 60 to 150 ns and returned part of it later.

The runs with the PFD and the filter replaced were not repeated in this work, so their share is not stated here.

The new pump (c2a3596, measured without its reference cascode) has no loop in its current path, and its step response is nearly flat from the first period (0.50 of 2.5 uA × s, rising to 0.60 by the sixteenth period at typ, against 0.59 rising to 0.91 and falling back to 0.83 for the previous pump with the same PFD and filter). The slow part is removed, but the charge sharing remains as a loss of about 40% of the pump's gain for a phase step. The same development loop with an earlier version of the new pump (the previous dummy buffer, no reference cascode) showed no overshoot after the step, and it settled at the static offset of that version over about 1 us.
