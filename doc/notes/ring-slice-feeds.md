# Feeds of the switched varactor slices

Each slice has two nodes that need a DC level: the channel of its varactors and the cap side of its switch, between the switch and the coupling cap_cmim. The first trial fed only the channel, through one 0.5 um x 40 um rppd a slice whatever its weight. Two problems came up on the way to the present feeds.

With the cap side left floating, the transient at 0.9 V of codes 16 and 31 stopped at its first step (timestep too small at the internal node of a coupling cap_cmim), because an open switch leaves that node with no DC path. The cap side now has its own rppd to the slice's level.

The channel feed of a 16-unit slice met 16 times the capacitance of an LSB slice, so a vctrl step settled with a time constant of about 6 ns. Scaling both feeds with the bit (2^k parallel resistors) fixed the settling, but code 0 at 0.6 V fell from 4.81 GHz to 3.62 GHz at typical, since the cap-side feeds load the collector through the coupling cap_cmim at every code and their rppd bodies add capacitance there. The channel feeds now scale with the bit and the cap-side feed stays a single 0.5 um x 40 um rppd, which brought code 0 back to 4.42 GHz at 0.6 V (dev deck with the bias cell and buffers, typical, 27 C).

The scaled channel feeds have a cost that the ring bench shows. A connected slice follows the collector through its coupling cap_cmim, so its feed loads the collector at the oscillation frequency. With every slice connected (code 31) the 31 channel feeds of a collector are about 650 Ohm to the level in parallel with the load, and the single-ended swing at typical is 0.16 V at code 31 and 0.21 V at code 0, against the 0.3 V drop of the load (ring bench, commit a463f8d). The RF on the feeds also lifts the level nodes, since each follower can only source current: lev1 sits at 0.02 V in the operating point and at 0.08 V with the ring running. This is open. Longer feeds add rppd body capacitance on the slices (the cap-side feeds showed how much), so a fix would rather keep the feed a few times the varactor's reactance with a narrower, longer resistor on the channel side only.
