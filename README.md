# Blequa

Blequa is a 1.6 to 3.1 GHz quadrature clock generator for the transmit side of a source-synchronous serial link, on the IHP SG13G2 process. A charge-pump PLL locks a four-stage differential HBT ring oscillator to a 100 MHz reference with N = 16 to 31, so the output steps by 100 MHz. The ring has no inductor. Its 32 bands are set by a 5-bit cap_cmim bank on every collector node and a band-selective calibration picks one before the loop closes: a transistor-level down-counter, preset to 4N, counts the ring divided by 8 over 32 reference cycles, and the logic folds the signed residue into the band code. Stages 0 and 2 give I and Q. Each output pair drives an npn13G2 differential pair at 1 mA plus 20 fF a side. Supplies are 2.5 V for the HBT and CML blocks (vcc) and 1.2 V for CMOS (vdd).

The design follows the band-selective tuning loop of "A CMOS Fully Integrated Wideband Tuning System for Satellite Receivers" (sections III and V) and the multi-bias varactor of "A Design of Multi-Band VCO with Low VCO Gain Variation" (section III).

## Block diagram

```
ref ──► PFD ──up/dn──► pump ──► filter ──vctrl──► ring ──stage 0──► I buffer ──► I, Ib
         ▲    └─window     Icp = 2.5 uA x s       ├──stage 2──► Q buffer ──► Q, Qb
         │                                         ├──stage 1──► divider buffer
         │                                         └──stage 3──► dummy buffer
         │            counter ◄── f8 ──┐            │
         └── fb ◄── cell 3 (CMOS) ◄── CML to CMOS ◄── cells 2, 1, 0 (CML 2/3) ◄┘
              logic: calibration, band[4:0], s[4:0], p[3:0], n[4:0] (counter preset), hold, force2, load, gate, bypass
bias: beta multiplier with start-up, Vbe/rppd reference with a PTAT term for the pump and the CML tails,
      a PTAT line for the ring's tails and followers, and a flat current for the filter's hold levels
```

| block | source | devices |
|---|---|---|
| bias | circuits/bias.sch | npn13G2, sg13_lv/hv MOS, rppd |
| ring | circuits/ring.sch | npn13G2, rppd, cap_cmim bank, sg13_lv_nmos switches and varactor slices switched with the bank bits, and the bias filter on vbt (rppd, cap_cmim, an sg13_lv_pmos bypass) |
| phase buffer (I, Q) | circuits/phase_buffer.sch | npn13G2, rppd |
| divider and dummy buffer | circuits/divider_buffer.sch | npn13G2, rppd |
| CML 2/3 cells 0 to 2 | circuits/cml_div23.sch | npn13G2, rppd |
| CML to CMOS, CMOS to CML | circuits/cml_to_cmos.sch, circuits/cmos_to_cml.sch | npn13G2, MOS |
| CMOS 2/3 cell 3 | circuits/div23_cmos.sch | kit standard cells |
| divider chain | circuits/divider.spice | the four cells and converters |
| counter | circuits/counter.sch | kit standard cells |
| PFD | circuits/pfd.sch | kit standard cells |
| charge pump | circuits/pump.sch | sg13_lv MOS, sg13_hv MOS cascodes |
| loop filter | circuits/loop_filter.sch | rppd, cap_cmim, hold ladder and follower |
| loop top | circuits/loop.spice | all of the above, up and dn crossed into the pump because the ring's frequency falls with vctrl |
| calibration logic | logic/*.sv | SystemVerilog: calibration, lock detector, registers, sequencer; co-simulated through d_cosim and Verilator |
| phase-domain model | model/*.py | the loop's plant one reference period a step, the linear loop, the pump table and the phase noise |

## Results

Every figure below is from the schematic (transistor level, with estimated wire loads) in ngspice 45 on the IHP SG13G2 models, or from the phase-domain model where it says so, at the corners of signoff/blequa.limits.toml: typ (tt, 1.2 V and 2.5 V, 27 °C), slow (ss, wcs, 1.14 V and 2.375 V, 125 °C) and fast (ff, bcs, 1.26 V and 2.625 V, −40 °C). None comes from an extracted layout. Each table names the runs that made it, as `signoff sim signoff/blequa.toml BENCH --corner X` on the commit given. `.ci/run` runs every bench at every corner, and build/signoff/blequa/report.json of any run holds its figures.

### Ring

`ring` bench on commit d895123 (the shortened deck of doc/notes/ring-bench-cpu.md, on the ring of commit a463f8d). The ring's frequency falls with vctrl at every code and corner.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| lowest frequency, code 31 at 0.9 V (GHz) | 1.106 | 0.966 | 1.308 | at most 1.6 |
| highest frequency, code 0 at 0.3 V (GHz) | 4.793 | 4.029 | 5.665 | at least 3.1 |
| code 0 at 0.6 V (GHz) | 4.418 | 3.744 | 5.211 | |
| least overlap of adjacent bands (%) | 71.8 | 72.3 | 71.4 | at least 20 |
| span over 0.3 to 0.9 V, least and most (% of mid) | 17.7, 18.9 | 15.9, 18.1 | 17.8, 18.9 | |
| α of 1/f = k (α + code) at 0.6 V | 9.87 | 9.94 | 10.03 | |
| Kvco at 0.6 V, code 0 and code 31 (MHz/V) | −1371, −344 | −1136, −288 | −1579, −404 | |
| Kvco at the window edges over Kvco at mid, least and most | 0.64, 1.43 | 0.38, 1.27 | 0.78, 1.55 | |
| vctrl capacitance, codes 0, 15, 31 (fF) | 823, 798, 825 | 767, 781, 794 | 814, 857, 871 | |
| drift over −40 to 125 °C and vcc ±5%, worst code and level (%) | 4.04 | 3.70 | 4.05 | |
| hold margin, least over the codes that the range needs (MHz) | 33.5 | 30.9 | 31.5 | at least 0 (ring_hold) |
| largest npn13G2 Vce (V) | 1.104 | 1.116 | 1.095 | 1.6 |
| largest lv MOS terminal voltage (V) | 1.226 | 1.172 | 1.272 | 1.32 |

At slow and fast, the rows of code 0 at 0.6 V, span, α and Kvco at 0.6 V are from the deck before it (commit a463f8d), whose frequencies read about 0.2% higher.

The hold margin is the least margin by which a band left step/2 + 25 MHz from its hold frequency at one temperature extreme still reaches the target within 0.3 to 0.9 V at the other, both ways, at vcc ±5% (doc/notes/ring-design.md). The drift at 0.6 V, where calibration holds vctrl, stays within 2.84%, and the 3% aim is missed only towards the window edges.

The tail and follower gates hang on vbtf, which a 722 kΩ rppd filters from the bias cell's vbt with the gates' 4.6 pF and 1.5 pF of cap_cmim, a corner of 30.9 to 44.1 kHz over the corners and temperatures. An lv pMOS in its own well, driven from vbt, shorts the resistor while the logic's bypass is high, from reset release through the sequencer's start-up count of 20 reference cycles and again on every restart, so that vbtf has followed vbt when the first count's gate opens (doc/notes/ring-bias-filter.md). The ring bench runs with the bypass closed, and its figures at typ moved by 0.4% or less with the filter (hold margin 33.50 to 33.36 MHz), except the vctrl capacitance at code 0 (823 to 790 fF). `ring_startup` bench on commit 874731d (bias cell, ring and buffers from the supply ramp, the ring held by shorted phase pairs):

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| vbtf's error at the first count's gate against its operating point, at −40, 27 and 125 °C (mV) | 0.149 to 0.154 | 0.018 to 0.051 | 0.165 to 0.184 | ±0.7 (ring_bias_startup) |
| step on vbtf when the bypass opens (mV) | 0.175 | 0.184 | 0.168 | |
| filter corner with the bypass open (kHz) | 34.5 | 30.9 | 38.6 | |

The plots in doc/plots/ were drawn by benches/plots.py (as `make plots` does) from the typical runs of the clean-clone `.ci/run` of commit 9701fe6: tuning_curves.png from the ring bench, lock_transient.png from the settling run, and phase_noise.png from the model bench (an estimate from the ring's sensitivity, the tuning lines and device noise, not a noise simulation). lock_whole_loop.png is drawn by `make lock`, here from the stopped run on 502dc28 described under Loop.

### Divider and counter

`divider` and `counter` benches in the clean-clone `.ci/run` of commit 473e8fc, at code 0's window top plus 5% of the ring before its rework (5.43, 4.14 and 6.93 GHz), which lies above the reworked ring's 4.80, 4.03 and 5.68 GHz. The divider bench settles for 40 ns from the supply ramp, since the divider's first edge comes at 35 ns at the slow and cold crossing (doc/notes/divider-cold-crossing.md).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| periods without exactly N or 8 input periods, N = 16, 20, 31 and force2 | 0 | 0 | 0 | 0 |
| first feedback edge after the supplies start (ns) | 25.0 | 27.5 | 22.6 | |
| largest npn13G2 Vce in the CML cells (V) | 1.178 | 1.131 | 1.235 | 1.6 |
| largest lv MOS terminal voltage (V) | 1.215 | 1.156 | 1.273 | 1.32 |
| counter cases wrong (DR-2) | 0 | 0 | 0 | 0 |

### Phase detector, pump, filter and spur

`pfd`, `pump` and `spur` benches in the clean-clone `.ci/run` of commit adec4b6 (the pump of 55355ec with make-before-break steering pairs, one shared cascode a side and a two-stage dummy follower, the PFD with its slip path), with the filter of this design and 0.9 pF for the ring.

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| up/dn overlap in lock (ns) | 0.796 | 1.136 | 0.576 | 0.4 to 1.3 |
| window wrong at 0, ±100, ±400, ±1000, ±2000 ps | 0 | 0 | 0 | 0 |
| slip threshold (ns), wrong slip decisions | 2.328, 0 | 3.266, 0 | 1.719, 0 | 0 wrong |
| pump current error against s × Iref/4 (%) | 1.65 | 2.84 | 1.76 | 10 |
| up/dn mismatch in single-sided pulses (%) | 0.79 | 2.35 | 0.76 | 1 (open at slow) |
| net switching charge (fC) | 0.28 | 1.41 | 0.24 | 0.3 (open at slow) |
| vctrl settling under hold, from either rail (ns) | 111.2 | 175.6 | 68.7 | 200 |
| static phase offset in lock at 0.3, 0.6, 0.9 V (ps) | +14.8, +3.4, −3.2 | +4.2, −13.7, +0.1 | +26.5, +7.8, −3.0 | 20 (open at fast) |
| reference spur (dBc) | −55.3 | −55.5 | −51.8 | −32 |

The filter is R1 = 14 kΩ in series with C1 = 25 pF, and C2 is its own 100 fF plus the ring's 0.8 to 1 pF on vctrl. The hold levels of 0.3, 0.6 and 0.9 V come from the bias cell's flat ihold into an rppd ladder (doc/notes/filter-design.md). The pump has no loop on its current, which removed the 100 ns lag of the first loop (doc/notes/pump-loop-lag.md). Its steering pairs switch make-before-break from two NANDs with equal drivers, and one shared cascode a side keeps the switched nodes small, which brought the static offset at typ from 42.7 to 21.6 ps. The dummy follower is a two-stage amplifier (a complementary folded cascode into a Miller-compensated pMOS output), which holds the dummy within 0.13 mV of out from 0.3 to 0.9 V at every corner, where the earlier follower was up to 10 mV off at slow and fast. At fast 0.3 V the offset still misses, mostly from the PFD's wider dn pulse, and at slow the mismatch and switching charge miss, from the pump's own DC mismatch and from out's ripple within a pulse (doc/notes/pump-offset.md, attempts 9 to 14). The follower's lag costs about 1.5° of phase margin (doc/notes/loop-margin.md). The PFD's dn output carries one logic input less than up and is 14.7 ps wider in lock, but a dummy load on dn left the spur bench's offset unchanged (attempt 8 of doc/notes/pump-offset.md). The pump and spur benches set a charge tolerance of 1e-17 C: with ngspice's default of 10 fC the time step passed over the sub-femtocoulomb charges they read, and the switching charge at typ read 1.54 fC where the resolved figure is 0.25 fC.

The PFD latches two flags once per comparison and retimes them on ref. window is set when up XOR dn outlasts the fine threshold, and slip when it outlasts a coarse threshold from a second chain of kit delay cells, 2.33, 3.27 and 1.72 ns at typ, slow and fast (`pfd` bench in the clean-clone `.ci/run` of adec4b6, doc/notes/pfd-slip.md). The chain runs from apart, which is high only between the two edges of a comparison, so in lock it stays quiet. Lock is 16 consecutive comparisons with window low. Loss of lock, armed once lock is set, is 16 or more slips among the last 32 comparisons, because a phase step leaves a tail that keeps the fine window high for tens of cycles while the loop corrects it (doc/notes/logic-loss-of-lock.md). The `pfd` bench counts wrong slip decisions at offsets of 0, ±1.0, ±1.4, ±3.8 and ±5 ns, for a missing fb edge, and for a small offset right after a large one (row pfd_slip, none at any corner in that run). The model and spur benches' detector decks start their operating point from the detector at rest, since gmin stepping alone finds none with the slip flops (doc/notes/pfd-slip-operating-point.md).

### Model

`model` bench in the clean-clone `.ci/run` of commit 9701fe6. Every figure comes from the phase-domain model with its parameters measured on the schematic in the same run (ring fit, pump and filter, PFD with pump, ring sensitivity and device noise, and the gain and noise of each line that tunes the ring).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| lock time, worst over N = 16 to 31 from reset (µs) | 2.06 | 2.24 | 2.36 | 5 |
| least crossover over N and the lock points within the window (MHz) | 1.70 | 1.64 | 1.73 | at least 2.5 (open) |
| largest crossover (MHz) | 4.16 | 3.95 | 4.16 | at most 6 |
| least phase margin (°) | 49.4 | 48.6 | 50.8 | at least 55 (open) |
| jitter estimate at 3.1 GHz, 10 kHz to 50 MHz, every source (ps) | 5.41 | 5.42 | 5.27 | 7 |
| of it: the ring's nodes, the pump (ps) | 4.51, 2.78 | 4.15, 3.31 | 4.71, 2.14 | |
| of it: vbt filtered, the four slice levels, vcas (ps) | 0.81, 0.56, 0.02 | 0.75, 0.48, 0.08 | 0.80, 0.47, 0.01 | |
| vbt's share with the filter's resistor shorted (ps) | 11.25 | 10.61 | 11.45 | |
| pump scale s over the 32 bands | 21 to 23 | | | |

The least crossover lies at the window edge near 0.89 V, where the ring's gain is 0.64 of its mid value. The margin with an ideal pump in the model is 49.9, 50.4 and 49.9° (typ, slow, fast), so the margin is set by the filter against the ring's gain spread. Since the pump's response is read at 1e-16 C, the model's loop gain is 7 to 15% lower than in the run of adec4b6, which lowered the crossovers (doc/notes/model-loop-gain.md). The jitter is an estimate from the ring's simulated sensitivity to charge kicks and the devices' .noise at bias points of the cycle, and from each tuning line's gain and .noise density as frequency modulation, shaped by the linear loop; it is not a noise simulation. The bias line vbt alone would give 10.6 to 11.5 ps unfiltered, and the filter inside the ring leaves 0.75 to 0.81 ps of it (doc/notes/model-ring-lines.md). The ring's own .noise runs hold the filter open, as in lock. The earlier non-physical figure at typ came from sensitivity kicks bunched in a twentieth of the cycle (doc/notes/model-jitter.md), and the fast corner's missing figure from a bench that took a failed gmin step for a failed run (doc/notes/model-ring-noise-fast.md). The bandwidth and margin rows are set by the ring's gain spread over the window and by the filter's pole; doc/notes/loop-margin.md gives five attempts, among them a ring with a flatter gain (branch ring-kvco) that meets bandwidth_low at every corner in the model but moved the settling run's lock at slow to 52.7 ps. The pump table was generated on the pump before bad62b3, and a table derived from the typical run of the present pump is the same. The pump table (model/pump_table.json, and the reset values in logic/registers.sv) is generated from the typical run by `python3 benches/model_bench.py table`. A planted fault in the pump (tests/faults/pump_msb_unit_short.patch) moves the model's crossover from 1.74 to 4.37 MHz to 1.37 to 3.51 MHz (doc/notes/pump-msb-fault.md).

### Loop

The whole loop on transistors takes about 7.6 s of CPU for each simulated nanosecond, so CI runs the specification's two-run form at every corner (benches/loop.py):

1. `loop` (benches/loop.py settle), the settling run: ring, divider and counter as stand-ins (benches/loop_models.spice), the ring following the model's own band law from a fit of nine codes at 0.3, 0.6 and 0.9 V made in the same run, and the bias, PFD, pump, filter and the calibration logic on transistors and in d_cosim. It is one transient under gear (doc/notes/loop-settle-resolved.md), since under trap a detector edge crossed in one long step or a source's breakpoint could break the Newton iteration down at any corner (doc/notes/loop-settle-abort.md), and it runs beside the pump, filter and detector decks that the model comparison needs at its end. It starts one band below the target band for N = 20 at ngspice's default charge tolerance, calibrates, releases the loop and pulls in. 0.4 µs before the step the charge tolerance tightens to 1e-17 C, as the pump and spur benches set it, because at the default the static error wandered by about 20 ps over a microsecond; ngspice applies an option changed between a stop and the resume from the next time point. 2 µs after release the run steps the reference by +300 ps (later) at every corner, by selecting a moved copy of the reference with a DC level (doc/notes/loop-ci-fast-corner.md), and runs 0.5 µs more. The lock figures, the step and the model comparison come from the resolved segment. The model takes the same step from the run's own release, and loop.model_error_pct is the largest difference over the settling as a share of the step (doc/notes/model-loop-gain.md). Every stop of the run is checked: an analysis that ends before its stop ends ngspice at once, and the bench fails with ngspice's own message. loop.lock_kept is 1 where lock was set once before the step and never cleared, with no restart of calibration.
2. `loop_transistors` (benches/loop.py transistors), the transistor run: every block on transistors on the fitted target band, with the idle counter reduced to the kit cells that load its clock. Slow nodes, the ring's slice nodes among them, are preset from an operating point until 25 ns; the run reads the reference period from the second and third feedback edges after the presets end, moves the reference to lead the feedback by 200 ps, and releases hold two periods later for ten reference cycles.

`loop` and `loop_transistors` benches in the clean-clone `.ci/run` of commit 9701fe6:

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| calibration residues, N = 20, and final band | −2, 0, band 16 | −5, −1, +2, band 12 | −3, −1, +2, band 20 | at least 1 move | settling run |
| release (µs), held vctrl (V), first error (ps) | 0.99, 0.612, +699 | 1.35, 0.609, +2563 | 1.35, 0.615, +2814 | | settling run |
| lock set after release (µs) | 0.49 | 0.79 | 0.75 | | settling run |
| phase error before the step, worst of the last 10 cycles (ps) | +9.0 | +27.3 | +1.6 | | settling run, 1e-17 C |
| phase error at the end, worst of the last 10 cycles (ps) | +22.2 | +45.8 | +16.9 | | settling run, 1e-17 C |
| phase error, the worse of the two (ps) | 22.2 | 45.8 | 16.9 | 50 | settling run, 1e-17 C |
| lock kept through the +300 ps step, restarts, wide comparisons after it | 1, 0, 5 | 1, 0, 3 | 1, 0, 6 | kept | settling run, 1e-17 C |
| largest difference from the model's response over the settling, share of the step (%) | 2.14 | 2.44 | 2.21 | 20 | settling run and model |
| feedback periods after release without N = 20 ring cycles | 0 of 11 | 0 of 12 | 0 of 11 | 0 | transistor run |
| release after the supplies start (ns) | 86.5 | 81.6 | 84.4 | | transistor run |
| error of the first and tenth detector pair after release, and their mean (ps) | +41, −211, −115 | +136, −24, +63 | +20, −266, −162 | | transistor run |
| vctrl change, averaged over a period, first pair to tenth (mV) | +9.8 | −4.0 | +11.5 | the sign that corrects | transistor run |

The error at the end carries the step's tail, which decays with the filter zero; at slow the model's own response is still 17 ps above its level before the step when the run ends. The model's response now follows the run within 2.1 to 2.4% of the step at every corner, where it differed by 6.4 to 13.8% before the model's detector-and-pump decks resolved the pump's charge (doc/notes/model-loop-gain.md). The transistor run holds the ring's bias filter open, as in lock, with vbtf preset from the operating point. The fast corner's four slips came in the pull-in, before lock was set. Settling runs from code 0 for N = 16 and from code 31 for N = 31 calibrated onto the fitted target band in four and three measurements (doc/notes/loop-far-starts.md).

`make lock` runs the whole loop on transistors at typical, calibrating from band 15 for N = 20, with a largest step of 5 ps (doc/notes/divider-timestep-abort.md), and writes its vectors every 250 ns so that a run stopped before its end leaves what it reached. Its last run, on commit 502dc28 (the pump of bad62b3, before the two-stage follower), was started at the lowest priority and then at normal priority beside the other runs of the working session, and was stopped when the session ended, short of its 2.5 µs. Its figures come from the vectors it wrote at 1.75 µs, after 3.7 CPU hours of transient, read with the settling run's own measures (doc/plots/lock_whole_loop.png). Calibration counted twice on transistors, with residues −2 and +1, and kept band 16 after one move. Hold was released at 0.993 µs with vctrl at 0.605 V and the first feedback edge +665 ps from the reference. The error stayed within 50 ps from 1.163 µs, and the worst of the last ten cycles before 1.75 µs is −11.6 ps with vctrl at 0.606 V. The run took about 8 CPU s for each simulated nanosecond, and the bench now stops at 1.75 µs, some 4 CPU hours. The earlier runs on c2d4480 and a6f4eb4 were stopped short or ran out of memory (doc/notes/lock-memory.md), and the run on 051cc84 aborted at 1.30 µs (doc/notes/divider-timestep-abort.md).

### CPU time

cpu_s as each bench printed it in the clean-clone `.ci/run` of commit b181a7b on this machine, at typ, slow and fast; the architecture's budget is given a corner. CPU seconds depend on the machine's load: in the run of 8b8042a, which differs only in tests, the benches that ran eight at a time read 30 to 45% more.

| bench | typ | slow | fast (CPU s) | budget (CPU min) |
|---|---|---|---|---|
| ring | 309 | 308 | 343 | 6 |
| model | 921 | 1144 | 1059 | 12 |
| loop: ring fit, pump and filter 597 s and settling run 1895 s at typ | 2492 | 2618 | 2857 | 16 |
| loop_transistors: ring fit of five codes 82 s and transistor run 906 s at typ | 987 | 912 | 1266 | 12 |
| pump | 139 | 141 | 152 | |
| spur | 388 | 369 | 478 | |
| divider | 75 | 76 | 114 | |
| counter | 128 | 112 | 114 | |
| pfd | 249 | 247 | 234 | |
| buffer | 10 | 14 | 13 | |
| bias | 3 | 3 | 3 | |
| spur, pfd, counter, pump, bias, buffer and divider together | 993 | 961 | 1108 | 10 |
| ring_startup, at −40, 27 and 125 °C together | 28 | 39 | 30 | |
| logic (RTL, no corner) | 23 | | | |
| ring_top (signoff/ring.toml) | 17 | 20 | 23 | |

That run took 59.8 minutes of wall time on 8 cores with nothing else running: set-up and pytest about 1.3 minutes, 50.9 minutes of `signoff run signoff/blequa.toml` specification rows, 7.2 minutes of faults and 0.4 minutes of the ring configuration. That is 14.8 minutes over the 45-minute aim. The settling runs end the specification rows. Their ring fits started 6.1 to 7.3 minutes into the rows, when the ring and spur benches that come first in the row order freed their cores, their transients 2.9 to 3.9 minutes later, and each transient then ran 1895 to 2212 CPU s alone, a single ngspice thread of some 35 to 40 minutes. Under gear, which the settling run needs since trap could break down at any corner (doc/notes/loop-settle-abort.md), the transient costs about 500 to 650 CPU s for each simulated microsecond, and neither a looser charge tolerance in the resolved segment nor a shorter resolved segment made it cheaper (doc/notes/loop-cpu-time.md). The calibration, the 2 µs before the step and the 0.5 µs after it are what the rows read, so the settling run alone sets a floor near 50 minutes for CI on this machine. The faults rerun the pfd, pump and logic benches, two corners at a time. The model bench's detector-and-pump decks at 1e-16 C and the tuning lines' gain runs (about 150 CPU s a corner) raised it from 408 to 586 CPU s in the run of 80eb101 to 887 to 1122 CPU s in the run of 9701fe6 (921 to 1144 in this one). The loop bench, the transistor run, the model bench and the seven short benches together exceed their budgets at every corner (R3-5 and R4-8 in doc/design_review.rst).

## Commands

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2 kit, ngspice 45, xschem, Verilator and the `signoff` command installed):

| command | what it does |
|---|---|
| `make lock` | the main job: netlists the schematics, builds the logic, and runs the whole loop on transistors at the typical corner, calibrating from one band above the target frequency; prints its figures and writes doc/plots/lock_whole_loop.png |
| `make test` | everything CI runs: installs the Python packages into build/venv, netlists the schematics, builds the logic, runs pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian packages it uses and calls `make test`. `make plots` redraws the plots from the last `signoff sim` of each bench, or from a `signoff run` folder with `RUNS=build/signoff/blequa RUN="name of the run"`, `make settle-steps` runs the settling run with reference steps of +300 ps, −300 ps and +2 ns at every corner outside CI (doc/notes/loop-settle-steps.md), and `make crossings` runs each block's shortest bench at the corner crossings of benches/crossings.toml outside CI and writes doc/crossings.md; its run on 072f579 is summarised in doc/notes/crossings.md, and its misses stand in signoff/pending.

The sign-off command `signoff` is a tool this project needs and does not contain. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every specification row not yet met and every part not yet built, each with its reason.

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file: xschem leaf cells and the SPICE levels above |
| benches/ | ngspice decks, the loop runner and the measurement code |
| logic/ | SystemVerilog |
| model/ | the phase-domain model and the pump table |
| tests/ | pytest tests, tests/cases/, tests/fixtures/, tests/faults/ |
| doc/ | the design review (doc/design_review.rst), design notes (doc/notes/) and plots (doc/plots/) |
| signoff/ | the configuration, the locked rows and the pending list |
