# Phase and divider buffers

Every ring stage output carries one buffer with the same input stage, so the four stages see equal loads and stages 0 and 2 stay in quadrature. The phase buffers (I on ph0, Q on ph2) add a second CML stage that drives the serializer's clock pair. The divider buffer (ph1) and the dummy (ph3) are the input stage alone and drive the clock followers of the first 2/3 cell.

## Ports

| port | direction | function |
|---|---|---|
| vcc, gnd | supply | 2.5 V |
| vbn | input | tail unit gate from the bias cell |
| vcas | input | cascode base, about vcc - 0.2 V |
| inp, inn | input | ring follower outputs |
| outp, outn | output | CML at collector level, high at vcc |

## Input stage

An npn13G2 pair (Nx=1) with a 0.3 mA tail (three hv units) switches into two npn13G2 cascodes at vcas and 7.8 um x 2 um rppd loads, for about 330 mV single-ended swing. The cascode is needed because the ring followers put two Vbe across the off input device. With it, the pair collectors sit at vcas - Vbe and every device stays near 1 V Vce. Outputs follow the inputs, so outp is high when inp is high.

The input common-mode range is set by the tail unit at the low end and by saturation of the on device at the high end. With 150 mV of static differential input the range is as follows, and the ring output common mode (about vcc - 1.1 V to vcc - 0.8 V over the corners) lies well inside it.

| corner | low end, tail node at 0.3 V | high end, on-device Vbc at 0.5 V |
|---|---|---|
| typ | 0.98 V | 1.80 V |
| slow | below 0.90 V | 1.76 V |
| fast | 1.04 V | 1.88 V |

## Output stage of the phase buffer

The input stage drives an npn13G2 pair (Nx=2) with a 1.7 mA tail (17 units) and 2.65 um x 4 um rppd loads. The settled swing is about 340 mV at typical and 330 mV at slow. Its pair is driven from collector levels, so it needs no cascode. The trims for duty and skew are to be added at these output nodes. Wire loads of 3 fF on the inner nodes and 15 fF on the outputs are estimates.

The tail node dips at each crossing, because both inputs are then below their high level, and the charge of the large tail drain adds a short overshoot to the falling output. For that reason the swing is read at the eye centre, a quarter period after the differential crossing, and not as peak to peak.

## Results

Figures from benches/buffer.sp (schematic). The source is a follower like the ring's, 300 mV single-ended sine, through 100 Ohm. The phase buffer drives an npn13G2 pair with a 1 mA tail and 20 fF a side. The divider buffer drives a copy of the 2/3 cell clock input.

| figure | typ | slow | fast |
|---|---|---|---|
| phase swing at 3.1 / 4.5 GHz (mV) | 361 / 394 | 366 / 383 | 360 / 389 |
| phase delay at 3.1 GHz (ps) | 26.0 | 33.8 | 20.6 |
| phase supply current (mA) | 2.13 | 1.89 | 2.41 |
| divider swing at 3.1 / 4.5 / 5 GHz (mV) | 330 / 336 / 335 | 327 / 327 / 325 | 332 / 341 / 343 |
| divider delay at 3.1 GHz (ps) | 14.5 | 18.7 | 11.7 |
| divider supply current (mA) | 0.31 | 0.27 | 0.34 |
| largest npn13G2 Vce (V) | 1.01 | 0.91 | 1.07 |

Duty cycle is 50.00% at every corner and frequency, as expected from a matched circuit with a clean input. Mismatch and trims are left to the trim bench. The crossings slow at -40 C, fast at 125 C, fast at 2.375 V and typ at -40 C and 125 C were run once with `signoff sim --at` and keep at least 354 mV (phase) and 324 mV (divider) at the eye centre, with Vce below 1.1 V.

A separate run at the fast corner with the real cml_div23 in place of the copy, started from a supply ramp, divided 5 GHz by exactly 2.

The input stage current was lowered from 0.5 mA to 0.3 mA with the loads scaled to keep the swing. At 0.3 mA the divider buffer still gives 325 mV at 5 GHz at the slow corner, and the phase buffer's delay grows only by about 8 ps.
