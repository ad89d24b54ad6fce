# Divider bench: first window before fb runs

With the stand-in bias at 100 uA, vbn took about 30 ns to charge the 5 pF of tail gates on it, and the first segment was measured while the tails were still rising. Four diode-connected units at 400 uA bring vbn within 1.5% of its final value in 15 ns.

A settling time of 15 ns then left no fb edge in the N = 16 window until 25 ns at typ, so the window slid into the N = 20 segment. The converter's coupling node, lifted by the 5 ns supply ramp, needs about 20 ns to return to the trip point before f8 toggles. The bench now settles for 25 ns, and the post script fails a window with too few edges instead of reading the next segment.
