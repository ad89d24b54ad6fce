# Jitter estimate above the specification's 7 ps

The model bench's estimate on commit f615b77 is 9.89 ps at typ and 9.89 ps at slow, from 10 kHz to 50 MHz at 3.1 GHz, against 7 ps. The fast corner was not measured (model-ring-noise-fast.md). Like every figure of the bench, this is an estimate from the simulated sensitivity of the ring and the devices' noise, not a noise simulation. At typ the shares are the ring's collectors 47%, its follower outputs 26%, the pump 26% and the filter 0.4%. At slow the ring is quieter (−82.4 dBc/Hz at 1 MHz) and the pump takes 57%.

At typ the free-running ring comes out at −79.6 dBc/Hz at 1 MHz, where the plan counted on −90 dBc/Hz. The collectors alone give −81.4 dBc/Hz and the follower outputs −84.2 dBc/Hz. The white part is already −83 dBc/Hz for the two together. At a collector the short-circuit noise current is 10 pA/√Hz at 100 MHz with its side of the pair on (the shot noise of 0.5 mA is 12.6 pA/√Hz), and it rises to 0.14 nA/√Hz at 1 MHz and 1.5 nA/√Hz at 1 kHz. This flicker is there only while that side of the pair conducts (with it off, 9.8 pA/√Hz at 1 kHz), so it comes through the pair from its MOS tail or from the pair itself. A follower output carries 0.9 nA/√Hz at 1 kHz at every point of the cycle. Through the small mean of the sensitivity the flicker adds about 3.5 dB at 1 MHz.

The loop then adds two things. The pump's lag (model-pump-lag.md) leaves a margin of 27.5°, which raises the ring's noise by 6 to 7 dB near the 3 MHz crossover (doc/plots/phase_noise.png). With an ideal pump the same noise gives 7.7 ps at typ, of which the pump's own noise is 43%. The pump's on-state noise is 4.5 pA/√Hz per unit of s at 1 MHz, and it reaches the output in the loop's band.

So the row needs both a pump that delivers its charge promptly and less noise at the ring's nodes, most simply a tail with less flicker (longer, wider tail devices). The ring's PTAT rework changes the tails, and the bench measures whatever they become.

## With the switched-slice ring

On the ring with switched varactor slices, `signoff sim signoff/blequa.toml model --corner typ` on commit c2d4480 gives jitter_ps = 1.4e13 and a free-running ring phase noise of +168 dBc/Hz at 1 MHz, which are not physical. The seven bias points converge at typ, and their collector noise densities are of the usual size (5e-18 A²/Hz at 1 kHz falling to 1.2e-22 A²/Hz of white noise at 1 GHz), so the fault lies in how the model combines them with the ring's sensitivity for this ring, which has not been traced. The jitter row stays open without a figure that can be trusted.

## Kicks bunched in one part of the cycle

The non-physical figure came from the sensitivity run. Its kicks were placed on the carrier's period (1/3.1 GHz), stepping 1/16 of a cycle forward every four cycles, while the ring in that deck ran at 3.059 GHz (band 6 at 0.665 V, typ). The 1.3% difference walked each kick back by about as much as the schedule stepped it, so the sixteen collector kicks on 94d9cd5 landed between 0.20 and 0.24 of the cycle, and the follower kicks between 0.26 and 0.42. The sensitivity is fitted as a Fourier series over the cycle, and fitted to points in a twentieth of it, it swung to huge values elsewhere. At slow the ring ran within 0.1% of the carrier and the kicks covered the cycle.

The bench now measures the period in a short run of the same circuit (isf_period, 16 cycles, about 20 CPU s) and places the kicks on it, and it fails if the kicks of either node leave more than 3/16 of the cycle without a kick. The first collector kick, 8 cycles after the ring's start, read 4.2 ps/fC where the kicks nearest it in phase read 0.8 and 1.0, because the ring's amplitude was still settling; the kicks now start 20 cycles in. `signoff sim signoff/blequa.toml model --corner typ` on ea90a6c with these changes gives jitter_ps = 5.60, an estimate from the ring's sensitivity and the devices' .noise, not a noise simulation.
