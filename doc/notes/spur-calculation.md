# Reference spur

benches/spur.py estimates the reference spur from the ripple of vctrl in lock and the oscillator gain, both simulated at the corner in the same bench.

## Lock runs

The bias cell, the PFD, the pump at s = 17 and the loop filter run on transistors, with 0.40 pF of cap_cmim on vctrl for the ring's varactors. The reference and the feedback are 100 MHz pulses, each through two kit inverters, and the PFD's window output drives a kit flop. vctrl and the R1/C1 node start at the level under test (0.3, 0.6 or 0.9 V) with hold low. Each level is run twice, with the feedback edge 60 ps early and 60 ps late, for five periods with a largest step of 20 ps.

In the fourth period, from 1 ns before the reference edge, the bench integrates the pump's output current and records vctrl. The net charge is close to linear in the delay, so the delay at which it is zero follows from the two runs. That delay is the static phase offset (offset_vN_ps, positive when the feedback edge is late), and its slope is the pump's gain for a phase error (pump_gain_vN_ua). A slope that is not positive means that up and dn are swapped, and the bench fails.

The ripple is the first harmonic of vctrl over that period, after the period's drift (the net charge on C1) is taken out as a straight line. The complex harmonics of the two runs are interpolated to the lock delay.

## Gain

A second deck runs the ring with the bias cell, its four buffers and their loads on band code 0, the fastest band, which has the largest gain in the ring bench. vctrl steps through 0.3, 0.4, 0.55, 0.65, 0.8 and 0.9 V for 3 ns each. The frequency on each step comes from the rising zero crossings of ph0 after 1.2 ns, and the gain of each pair of steps is their frequency difference over 0.1 V. The largest of the three gains (kvco_max_mhz_v) is used at every level.

## Spur

A sinusoidal ripple of amplitude A on vctrl modulates the oscillator's frequency by K A, where K is the gain. With the reference frequency f_ref as the modulating frequency, the modulation index is K A / f_ref and each first sideband lies K A / (2 f_ref) below the carrier, so

spur (dBc) = 20 log10(K A / (2 f_ref)).

This holds at the oscillator's output for an index well below one. Division by N lowers the spur at the divider output by 20 log10 N and does not change it at the oscillator. ref_spur_dbc is the largest of the three levels. The estimate leaves out the ring's own supply and substrate coupling and the harmonics of the ripple, which give spurs at 200 MHz and above.

## Results

Runs of 44bfedb with `signoff sim signoff/blequa.toml spur --corner C`, schematic, the ring of that commit on code 0 and 0.40 pF of cap_cmim for its varactors on vctrl. The ripple is a simulated waveform; the spur is the calculation above.

| figure | typ | slow | fast |
|---|---|---|---|
| code 0 at 0.55 V (GHz) | 4.58 | 3.89 | 5.30 |
| gain, 0.3 to 0.4 V (MHz/V) | 1380 | 1174 | 959 |
| gain, 0.55 to 0.65 V (MHz/V) | 1079 | 937 | 1915 |
| gain, 0.8 to 0.9 V (MHz/V) | 759 | 343 | 2435 |
| static offset at 0.3 / 0.6 / 0.9 V (ps) | -42.0 / 38.9 / -45.3 | -111.0 / 78.4 / 84.1 | -14.2 / 0.9 / -74.2 |
| charge per second of delay at 0.3 / 0.6 / 0.9 V (uA) | 31.2 / 38.9 / 32.7 | 25.6 / 35.3 / 24.4 | 35.5 / 37.6 / 36.3 |
| ripple, first harmonic, at 0.3 / 0.6 / 0.9 V (uV) | 705 / 384 / 1078 | 1164 / 192 / 980 | 511 / 536 / 884 |
| spur at 0.3 / 0.6 / 0.9 V (dBc) | -46.3 / -51.5 / -42.6 | -43.3 / -59.0 / -44.8 | -44.1 / -43.7 / -39.4 |
| ref_spur_dbc | -42.6 | -43.3 | -39.4 |
| cpu_s | 259 | 265 | 276 |

A negative offset means the feedback edge arrives early in lock. The charge per second of delay is well below Icp (about 42 uA at s = 17), the pump's loss of gain for one-sided pulses (pump-charge-sharing.md).

## Time step

Trap rings for a few steps after the pump's current edges, so the offset was checked once with the largest step of the lock runs halved to 10 ps (typ, on c2a3596 with its 16 um cascodes, the same deck through a development script that skips the ring run):

| level | offset, 20 ps (ps) | offset, 10 ps (ps) | ripple, 20 ps (uV) | ripple, 10 ps (uV) |
|---|---|---|---|---|
| 0.3 V | −105.3 | −100.2 | 1217 | 1205 |
| 0.6 V | −44.0 | −43.0 | 1282 | 1279 |
| 0.9 V | −174.0 | −178.2 | 1998 | 2007 |

The offsets move by up to 5 ps and the ripple by 1%, small against the offsets themselves and the spur margin. The halved step took 341 CPU seconds for the six lock runs, against about 200 with 20 ps.

The tests in tests/test_spur.py check the zero crossing of the charge in both orders of the runs, the harmonic of a known sine with drift and a second harmonic, a known modulation (1 GHz/V and 0.2 mV give −60 dBc), the gain in both directions, and that a swapped sign, a wrong window, a missing number and a plateau without edges fail.
