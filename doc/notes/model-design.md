# Phase-domain model

The model (model/, NumPy and SciPy) describes the loop at one corner with parameters that the model bench (benches/model_bench.py) measures from the transistor blocks at the same corner. It has three parts: a time-step plant of the analog side that the logic bench closes its loops around, the linear loop that gives bandwidth and phase margin, and an estimate of phase noise and jitter. Every figure it gives is from the model. Phase noise and jitter are estimates from simulated sensitivities and device noise, not a noise simulation, since ngspice has no periodic noise analysis.

| module | contents |
|---|---|
| model/params.py | `LoopParams` (one corner's parameters, JSON files, synthetic band laws) and `BandLaw` |
| model/plant.py | `Plant`, the analog side advanced one reference period at a time |
| model/loop.py | open-loop gain, crossover and margin, lock points, pump table, sweep over N |
| model/step.py | closed-loop response to a reference phase step, from the plant |
| model/noise.py | impulse sensitivity from charge kicks, ring phase noise, loop shaping, jitter |

## Parameters

| parameter | meaning | source in the model bench |
|---|---|---|
| `codes`, `vctrl_points`, `f_ghz` | ring frequency at nine codes (0, 4, ..., 28, 31) and 0.3, 0.6, 0.9 V | ring fit: bias, ring and the four buffers with their loads, one transient a code with vctrl stepped inside it, 1.5 cycles and 0.3 ns to settle and 3 cycles measured a point |
| `vctrl_cap_f` | varactor capacitance on vctrl | same run at code 16: mean vctrl current over whole ring cycles on a 0.1 V ramp, less that while flat, over the ramp's slope |
| `r1_ohm`, `c1_f`, `c2_f` | lumped filter with the idle pump's output | ac run of filter and pump at 0.6 V, the admittance at vctrl fitted from 10 kHz to 30 MHz |
| `filter_admittance` | the measured admittance itself, 1 kHz to 1 GHz | same ac run |
| `icp_unit_a` | pump current per unit of s | DC runs with the bias cell at the smallest, middle and largest scale of the pump table, up and dn averaged and fitted through the origin |
| `pump_low_v`, `pump_high_v` | out range over which each side keeps 90% of its current at 0.6 V | DC sweep of out at the table's largest scale |
| `pfd_overlap_s`, `latency_s` | up and dn both high in lock; reference edge to up, plus up to the pump's current at half its value | transient of the transistor PFD, pump and filter, reference and feedback through kit inverters (the run with the feedback late) |
| `pump_response` | the transistor pump's charge in each period after a step of the phase error, over the ideal Icp times the error | two transients of the PFD, pump and filter: four periods in lock, then sixteen with the feedback 200 ps late in one run and 200 ps early in the other; half the difference of their charges (model-pump-lag.md) |
| `extra_gain`, `extra_pole_s`, `extra_zero_s` | the same response as g (1 + s τz)/(1 + s τp) | fitted to the transform of `pump_response` from 1 to 6 MHz |
| `hold_v`, `edge_low_v`, `edge_high_v` | held levels of vctrl | DC runs of the filter with hold high; the edge levels only where the filter has edge and high ports, else the hold level |
| `hold_tau_s` | time constant of the hold | transient of filter and pump released from 0.3 V |
| `window_threshold_s` | 300 ps | the architecture's window rule, not measured here |
| `slip_threshold_s` | 2.5 ns | the PFD's coarse slip window, within its 1.7 to 3.3 ns over corners, not measured here |
| `gain_sign` | sign of df/dvctrl | ring fit |
| `noise` | ring sensitivity, device noise at bias points, pump and filter noise | below |

`LoopParams.from_law(alpha, f0_ghz, span, gain_sign)` builds a set with the period linear in code, T(code) = (α + code)/(α f0), a flat gain with the given fractional span over 0.3 to 0.9 V, and the planned filter, pump and PFD values. The logic bench uses it for band laws away from the ring's own.

## Band law

Between fitted codes the period is interpolated along the code with a monotone cubic (PCHIP), since 1/f is close to linear in code. Along vctrl each code is a cubic spline through its points (a parabola for three points), continued by straight lines with the end slopes outside them. Kvco is the slope of that curve, so the plant and the linear loop use the same law.

## Plant

`Plant(params, ratio)` holds the filter nodes (out and the C1 node), the ring's phase, the divider and prescaler counts, the PFD flops, the pump's delayed inputs and the counter. `cycle()` runs one reference period from event to event: the reference edge that starts the period, feedback edges, the PFD's reset and the pump's switching. Between events the pump current I is constant and the filter is solved exactly. With Ct = C1 + C2 (C2 counting the varactors), the charge C2 v + C1 z grows as I t and the difference v − z relaxes to I R1 C1/Ct with the time constant R1 C1 C2/Ct. When out reaches a compliance limit, it is held there and the C1 node charges towards it through R1 until the pump switches. With hold high the pump is off and both nodes relax to the hold level with `hold_tau_s`.

The ring's phase is the integral of f(band, v) over time, by a six-point Gauss-Legendre rule on stretches of at most 2 ns, and a feedback edge is placed by Newton's method within its bracket to well below a femtosecond. The pump's current is scaled by `extra_gain`, and the lag, where the parameters give one, acts on the ring's control voltage as τz/τp of vctrl plus the rest through a first-order pole τp. For small signals this is the same loop as a lag on the pump's current, which is where the bench measures it.

The timing of every output relative to the reference edge is given in the docstring of `Plant`. In short, the controls act from the edge that starts the period, q and borrow are the counter's outputs at the edge that ends it, and window is the PFD's output from just after that edge until just after the next, where a logic flop reads it. The slip output is set in the same way at slip_threshold_s. With force2 high the divider counts 16 ring cycles, since the logic keeps p at 0 during calibration. The counter counts every rising edge of the ring divided by 8 in a period with gate high and load low.

`phase_step(seconds)` delays every later reference edge. The period that the next call simulates still starts on the old edge, so its comparison shows the step one call later.

## Linear loop

G(s) = g · Icp/(2π) · Z(s) · 2π Kvco/(N s) · exp(−s D) · (1 + s τz)/(1 + s τp)

Z = 1/(Y + s Cvar), where Y is the measured admittance of the filter and idle pump at vctrl and Cvar the varactors' capacitance. D is half a reference period for the PFD's sampling plus the latency. The last factor is the transistor pump's departure from an ideal one. Where the parameters hold the pump's measured step response r(k), the linear loop takes its transform Σ (r(k) − r(k − 1)) exp(−j ω k Tref) in its place, with the last period's value held from then on. The crossover fc solves |G| = 1 (a bracketed root of log |G|), and the margin is 180° plus the phase of G there.

The idle pump loads vctrl with more than a capacitance. Its off switches couple out to nodes that the dummy buffer drives, which adds conductance near the loop's band and less above it. Three lumped values fit the admittance only within about 5% and 3° (model-filter-admittance.md), so the linear loop takes the measured admittance and the plant the fitted values.

For each N from 16 to 31 the band is the one whose frequency at the hold level lies nearest N × 100 MHz, as calibration keeps it. The loop is evaluated at three lock points on that band: at the hold level, and where the band runs step/2 + 25 MHz + 3% of the target away from that frequency on either side, with Kvco taken from the band law there. The step is the larger distance to a neighbouring band. Lock points outside 0.3 to 0.9 V are counted (`lock_points_outside_window`) and evaluated with the law's straight continuation.

The pump table (model/pump_table.json) gives s for each band code. Each entry is the scale that puts fc at 3.5 MHz with the band at its hold level and N its frequency over 100 MHz, for an ideal pump of the nominal Icp = 20 µA × s/8, clamped to 1 to 31. The transistor pump's unit and lag are left to act on the loop, so that the table does not hide them. The file is generated from the typical corner's parameters by `python3 benches/model_bench.py table PARAMS model/pump_table.json`, and the logic's register default must hold the same table. Every corner is judged with this one table, while each run also prints the table that its own corner would give (`pump_s_cNN`).

## Phase-step response

`model.step.phase_step(params, ratio, band, s, vctrl, step_s, cycles)` starts the plant in lock on the band at the control voltage nearest vctrl where it runs at exactly ratio × 100 MHz, lets it run 20 periods, delays the reference by step_s and returns the phase error (feedback minus reference) at each following reference edge, the first close to −step_s.

## Noise

The ring's sensitivity comes from one transient at the band and control voltage that run at 3.1 GHz. It carries 16 charge kicks of 1 fC into a collector (xring.c0p) and 16 into a follower output (ph0p), four cycles apart, at 60 steps a cycle. Each kick's time shift is the step in a straight line with one common period fitted to the zero crossings of ph0 on both sides of the kick, leaving out one cycle after it. h(φ) = Δt/Δq is fitted with a Fourier series of up to six harmonics.

The device noise comes from .noise, four points a decade from 1 kHz to 1 GHz, with the ring held at seven bias points of stage 0's input, spread over the range that the transient shows, one deck a point. Sources on stage 3's collectors hold the point, since a source on a follower output would force the follower against its own level. The outputs of stage 0 and the follower outputs of stage 3 are shorted for ac by large capacitors, so the density at each node is the short-circuit current of the devices that feed it alone. The transient maps each phase of the cycle to its bias point (stage 0's input for the collector, its output for the follower).

For a node with sensitivity h and noise i(t) = m(t) n(t), the excess time grows as h i, so

S_φ(f) = n ω0² / (2π f)² · [ ⟨h² S_white⟩ + ⟨h √S_slow(f)⟩² ]

where ⟨⟩ is the mean over the cycle, n = 8 nodes of each kind, S_white the density at 200 MHz and S_slow the part above it at the offset. Each node is taken as uncorrelated with the others, which undercounts the tail's flicker, shared by the two collectors of a stage, by up to 3 dB.

The pump and the filter add current noise at vctrl. The filter's is the short-circuit noise current at out with the pump idle (R1 and the idle pump). The pump's is the increase with up and dn both on, per unit of s, times the share of the period in which both are on (the overlap times 100 MHz). A current i at vctrl reaches the output as i · 2π N/Icp · G/(1 + G), and the ring's own noise as 1/(1 + G). The jitter integrates the sum from 10 kHz to 50 MHz at 3.1 GHz (N = 31, its calibrated band, the point that runs at 3.1 GHz, s from the table). The reference's own noise is excluded, and so are the divider's and the PFD's.

The bias cell reaches the ring through the lines that tune it besides vctrl: vbt (every tail and follower, filtered inside the ring to vbtf), vcas and the four slice levels. Each is a frequency-modulation input, S_φ = K² S_v / f² free-running, shaped by 1/(1 + G) like the ring's own noise, with its gain K from DC steps in a short ring run and its density S_v from .noise at the line's node (model-ring-lines.md). The ring's own .noise runs hold the filter open, as in lock, so that the bias cell's noise on the tails is not counted a second time at the collector and follower nodes.

## Model bench

`signoff sim signoff/blequa.toml model --corner CORNER` (with build/venv/bin first on PATH, for SciPy) runs the decks in this order, one ngspice at a time: the ring fit, the pump and filter DC, ac and noise runs with the hold levels, the hold transient, the PFD and pump transient, the ring's kicks and its .noise runs. It saves the corner's parameters as loop_params.json in the run folder and prints the figures below with their CPU time by deck. A failed ngspice run, a missing or unreadable value and every measure out of its plausible range stop the bench with an error.

| figure | meaning |
|---|---|
| bw_min_mhz, bw_max_mhz, pm_min_deg | least and largest crossover and least margin over N = 16 to 31 and the three lock points, with the N and vctrl of each |
| *_ideal_pump | the same with an ideal pump, to separate the pump's share |
| extra_gain, extra_pole_ns, extra_zero_ns, extra_lag_misfit_deg | the pump's fitted response and the fit's worst misfit over 1 to 6 MHz |
| pump_step_first_ratio, _peak_, _last_ | the pump's response in the first, the largest and the last period after the step |
| filter_fit_misfit_pct | worst misfit of the lumped filter to the measured admittance |
| lock_points_outside_window | lock points that need vctrl outside 0.3 to 0.9 V |
| jitter_ps, jitter_*_pct, jitter_*_ps | jitter estimate at 3.1 GHz and the share of each source, the ring's nodes, the pump, the filter and each tuning line |
| jitter_vbt_unfiltered_ps | vbt's share with the filter's bypass closed, its resistor shorted |
| line_* | each tuning line's gain and density |
| pn_ring_free_1mhz_dbc, pn_loop_1mhz_dbc | the free-running ring and the locked loop at 1 MHz |
| pump_s_cNN | the pump table this corner would give |
| step_overshoot_pct | the model's overshoot after a 300 ps reference step at N = 20 |
| lock_time_us | from `python3 benches/logic_bench.py lock-time --params FILE`; not printed while that command is missing |
| cpu_s, cpu_*_s | CPU time of the bench and of each deck |

The typical corner's parameters are kept in tests/cases/loop_params_typ.json for the logic bench, written by `python3 benches/model_bench.py export RUN_FOLDER tests/cases/loop_params_typ.json` from the run folder of `signoff sim signoff/blequa.toml model --corner typ`. The file names the run in its `source` field.

doc/plots/phase_noise.png is drawn by `make plots` from the typical run's phase_noise.csv.

## Results

Model bench on the schematic with estimated wire loads, commit f615b77 (the same figures as on 5518dc7), the pump table of model/pump_table.json. Every figure is from the model with parameters measured at the corner, and jitter is an estimate from the ring's sensitivity and the devices' noise, not a noise simulation.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| least crossover (MHz) | 2.52 | 2.21 | not measured | at least 2.5 |
| largest crossover (MHz) | 3.20 | 3.09 | not measured | at most 6 |
| least phase margin (deg) | 27.5 | 23.5 | not measured | at least 55 |
| the same three with an ideal pump | 3.10, 4.11, 51.3 | 2.63, 4.26, 52.8 | not measured | |
| lock points outside 0.3 to 0.9 V, of 48 | 17 | 21 | not measured | |
| jitter estimate at 3.1 GHz (ps) | 9.89 | 9.89 | not measured | at most 7 |
| shares: ring collectors, followers, pump, filter (%) | 47, 26, 26, 0.4 | 18, 24, 57, 0.8 | | |
| free-running ring at 1 MHz (dBc/Hz) | −79.6 | −82.4 | | |
| R1, C1, C2 with the idle pump (kΩ, pF, pF) | 27.2, 6.61, 0.26 | 32.6, 7.31, 0.27 | | |
| varactors on vctrl (fF) | 176 | 152 | | |
| Icp per unit of s (µA) | 2.575 | 2.289 | | |
| pump compliance (V) | 0.10 to 1.09 | 0.12 to 1.01 | | |
| PFD overlap (ns), latency (ns) | 0.80, 0.54 | 1.14, 0.67 | | |
| cpu_s | 442 | 449 | stopped in the ring's noise deck, about 14 minutes of wall time | 720 |

The fast corner stops in the ring's noise deck (model-ring-noise-fast.md). The missed rows and their causes are in model-pump-lag.md and model-jitter.md. The CPU time depends on the machine's load: the same runs on 5518dc7 took 651 s at typ and 675 s at slow.

The lock time comes from the logic bench's own command, which this bench calls where benches/logic_bench.py is present. Run by hand from a copy of the logic bench's files at its commit f2313e6, with this model, on tests/cases/loop_params_typ.json, it gave a worst lock time of 1.805 µs over N = 16 to 31 at typ. Slow and fast were not run.

