# Lines that tune the ring

Besides vctrl, six lines move the ring's frequency: vbt (the bias of every tail and follower), vcas (the cascode bases, from the bias cell) and the four slice levels lev1 to lev4 (source followers with cap_cmim inside the ring, which bias the varactor slices). The model takes each as a frequency-modulation input. A line with gain K (Hz/V) and voltage noise density S_v(f) gives the free-running ring

S_φ(f) = K² S_v(f) / f²

and the loop shapes it by 1/(1 + G), as it does the ring's own noise (`model.noise.line_phase_noise`). The lines are taken as uncorrelated with each other and with the ring's nodes, although vbt and vcas come from the same bias cell and the four levels from one resistor ladder. A noise record without `lines`, or without any of vbt, vcas and lev1 to lev4, stops the jitter estimate with an error, so a missing line can never read as zero.

Jitter is still a model estimate from simulated sensitivities and .noise densities, not a noise simulation.

## Measurement

Both are taken at the jitter's operating point, the band and vctrl at which the ring's sensitivity and node noise are measured (band 6 near 3.06 GHz at typ), with the bias cell, the ring, the four buffers and their loads as in the ring fit.

The gain comes from DC steps in two transients run side by side, 20 steps a cycle. After 20 cycles both runs step the lines one after another and leave each stepped, one run up and the other down: vcas and the levels by 5 mV, held 10 ns each, then 10 ns with no step, then vbt by 2 mV, held 30 ns. The difference of the two runs' frequencies, each fitted over the last 5 ns of a hold, holds only the steps, because the ring's settling after its start and the time step's error are common to both. Each line's gain is the rise of that difference over its own hold, divided by twice its step. vcas is stepped by a source between the bias cell and the ring's port. The levels and vbt are stepped inside a copy of the ring's subcircuit that the bench writes into its deck (`ring_lines`): a source between each level's follower and its slice resistors, and one between the port vbt and the gates of the tails and followers. The product's netlist is never changed. The bypass of the vbt filter is tied high in this run, as in every other run of the bench.

The density comes from .noise, ten points a decade from 1 kHz to 1 GHz, with stage 3's collectors held at their common level. vbt's density is taken at the filtered node xring.vbtf with the bypass open, so that the filter's shape and its resistor's own noise are in it. The same analysis with the bypass closed gives `jitter_vbt_unfiltered_ps`, vbt's share with the filter's resistor shorted. On a ring without the filter both are taken at the port.

The bench prints these figures beside jitter_ps, which counts every line:

| figure | meaning |
|---|---|
| line_NAME_ghz_v, line_NAME_nv_1mhz | each line's gain and its density at 1 MHz |
| jitter_vbt_ps, jitter_vcas_ps, jitter_levels_ps | the lines' jitter, the four levels together |
| jitter_ring_ps, jitter_pump_ps, jitter_filter_ps | the other sources, so that the six add in quadrature to jitter_ps |
| jitter_line_NAME_pct | each line's share of the variance, beside the other sources' shares |
| jitter_vbt_unfiltered_ps | vbt's jitter from its density with the bypass closed |

The two transients took 135 to 177 CPU s and the .noise deck 6 to 14 s in four runs at typ and one at slow, on a loaded machine. The whole bench took 858 CPU s at typ and 1041 s at slow on 9be0f19, against 749 s at typ on a16e94f before the lines were measured, all over the 720 s planned for it.

## Results

`signoff sim signoff/blequa.toml model --corner typ` on the schematic at 9be0f19, run from a clean checkout of that commit (ring with the 720 kΩ vbt filter of 874731d). All figures are from the model, the jitter at 3.1 GHz from 10 kHz to 50 MHz.

| line | gain, typ (GHz/V) | density at 1 MHz, typ (nV/√Hz) | jitter, typ (ps) | gain, slow | density, slow | jitter, slow |
|---|---|---|---|---|---|---|
| vbt, at vbtf with the bypass open | 6.73 | 4.13 | 0.81 | 5.13 | 4.52 | 0.75 |
| vbt, the same with the bypass closed | 6.73 | 46.6 | 11.25 | 5.13 | | 10.61 |
| vcas | 0.019 | 25.1 | 0.02 | 0.066 | 30.1 | 0.08 |
| lev1 | 0.088 | 14.8 | | 0.192 | 18.1 | |
| lev2 | 0.189 | 17.7 | | 0.318 | 20.5 | |
| lev3 | 0.612 | 19.1 | | 0.391 | 22.1 | |
| lev4 | 0.399 | 16.5 | | 0.239 | 19.4 | |
| the four levels together | | | 0.56 | | | 0.48 |

The total is 5.89 ps against 7 ps: the ring's nodes 5.07 ps, the pump 2.78 ps, the filter 0.51 ps and the lines above, which add in quadrature to the total. The same bench before the lines were counted (a16e94f, ring without the filter) gave 5.64 ps. doc/plots/phase_noise.png showed this run by source; it is now drawn from the typical model run of the clean-clone `.ci/run` of 9701fe6. At slow (`--corner slow`, same commit) the total is 7.95 ps against 7 ps: the ring's nodes 7.15 ps (the free-running ring at −77.6 dBc/Hz at 1 MHz), the pump 3.31 ps, the filter 0.63 ps, and the lines 0.89 ps together, so the row was missed there by the ring's own noise, not by its lines. The fast corner was not run on that commit. The next section gives the cause and the figures after the fix.

On b21bdaf, whose ring had no filter yet (vbt on the gates directly), vbt read 6.93 GHz/V and 46.5 nV/√Hz at 1 MHz at typ, 12.5 ps of jitter, and the total 13.7 ps against 7 ps. The levels gave 0.59 ps and vcas 0.02 ps there.

With the bypass closed the filter's resistor is shorted, but vbt's figure comes back to 11.25 ps at typ and 10.61 ps at slow, not to the 12.0 to 12.8 ps of the unfiltered line. The density at 1 MHz is the same (46.6 against 46.5 nV/√Hz), but above it the closed switch and vbtf's capacitance still filter the line: 22 against 30.5 nV/√Hz at 10 MHz and 5.0 against 9.4 at 30 MHz. This corner lies near the loop's crossover, where the line's jitter is made. The gain reads 3% below b21bdaf's, within the spread of the method given below. The shorted figure is therefore a check of the bench's nodes and states rather than an exact return to the unfiltered line. In lock the bypass is open, and the switch plays no part in the filtered figure.

## The ring's own noise with the filter open

On 9be0f19 the slow corner read 7.95 ps against 7 ps, with the ring's nodes at 7.15 ps (62% of it the followers) and the free-running ring at −77.6 dBc/Hz at 1 MHz. The ring's .noise runs tied the bypass high like every other run, so the bias cell's noise reached the tail and follower gates through the closed switch and was counted in the collector and follower currents, besides vbt's own line. In lock the bypass is open. The ring's .noise runs now hold it open (vbtf sits at vbt at the operating point, since no DC current flows in the resistor). `signoff sim signoff/blequa.toml model --corner typ,slow,fast` on the working copy after 626ff98 with that change (schematic, model):

| figure | typ | slow | fast |
|---|---|---|---|
| jitter_ps (every source) | 5.41 | 5.42 | 5.27 |
| the ring's nodes (ps) | 4.51 | 4.15 | 4.71 |
| vbt, filtered (ps) | 0.81 | 0.75 | 0.80 |
| the four levels (ps) | 0.56 | 0.48 | 0.47 |
| the pump (ps) | 2.78 | 3.31 | 2.14 |
| vbt with the filter's resistor shorted (ps) | 11.25 | 10.61 | 11.45 |
| free-running ring at 1 MHz (dBc/Hz) | −83.0 | −83.8 | −82.4 |

The clean-clone `.ci/run` of 9701fe6 read the same jitter figures at every corner.

The ring's nodes at typ fell from 5.07 to 4.51 ps, below the 4.89 ps of the ring without the filter, whose bias noise was counted at its nodes in the same way.

## Failures met

The first form stepped each line up and down in one transient, each step settled for 2 ns and measured over 24 cycles. It read vbt at 1.59 GHz/V and vcas at −0.58 GHz/V (typ, a16e94f). The ring's frequency keeps moving for tens of ns after a step of any line, most of it with a time constant near 8 ns, and it drifts by about 13 MHz over the first 40 ns after its start. The windows caught the fast part of each step and the tail of the one before it. The off slices' varactor nodes were seen to drift over the same time, but the cause was not traced further. The two-run form above removes the start's drift and holds each step long enough for most of its settling, with vbt last and longest because it sets most of the lines' jitter.

vbt's gain still depends on the form within about ±5%. A single run with one 2 mV step held 45 ns read 6.6 GHz/V (30 steps a cycle), the two-run form read 6.76 GHz/V at 25 steps a cycle with 14 ns holds, and 7.29 GHz/V at 20 steps a cycle without the empty hold before vbt, where lev4's settling ran into vbt's hold. At the end of its 30 ns hold vbt's difference still rises by about 1% every 2 ns.

With the filter in the ring (eb3c5c8), the step at the port with the bypass closed read 5.38 GHz/V and the shorted-filter figure 9.0 ps instead of the 12.5 ps of the unfiltered ring. The closed bypass pMOS and the node's capacitance bring vbtf to a step at the port with about 20 ns, so vbtf had not followed within the hold. Stepping the gates against vbtf (f0e9db4) read 5.82 GHz/V and 9.7 ps, because the gates' charge dips vbtf at each step and it recovers through the same switch. The step source now drives the gates from the port, where vbtf sits with the bypass closed (9be0f19).
