# Start of the ring transients at other supplies

The ring benches used to start every transient from forced initial voltages on the eight collectors, set for the nominal vcc of the corner (vcc - 0.15 V, with stage 0 40 mV apart). When the hold runs moved vcc to 2.375 V and 2.625 V, code 4 at -40 C and 0.6 V measured 3.466 GHz and 3.592 GHz, 3.7% apart (dev deck, typical). The coupling cap_cmim of every slice was charged at the forced collector voltage, so the slice channels started up to 0.12 V away from their levels and took nanoseconds to come back through the feeds, while the frequency was counted.

The ring bench now starts each transient from its own operating point and kicks one collector with 6 fC (0.2 mA for 30 ps). The same code and temperature then measured 3.499 GHz and 3.546 GHz, 1.3% apart. The oscillation is full within about two cycles, which the 2.0 periods that the count skips in the first segment cover. The kick grows with alpha + code (24 fC at code 31), since with 6 fC the third cycle of code 31 still read 0.6% fast (ring-bench-cpu.md).
