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
              logic: calibration, band[4:0], s[4:0], p[3:0], hold, force2, load, gate
bias: beta multiplier with start-up, Vbe/rppd reference with a PTAT term, for the pump and the CML tails
```

| block | source | devices |
|---|---|---|
| bias | circuits/bias.sch | npn13G2, sg13_lv/hv MOS, rppd |
| ring | circuits/ring.sch | npn13G2, rppd, cap_cmim bank, sg13_lv_nmos switches and varactors |
| phase buffer (I, Q) | circuits/phase_buffer.sch | npn13G2, rppd |
| divider and dummy buffer | circuits/divider_buffer.sch | npn13G2, rppd |
| CML 2/3 cells 0 to 2 | circuits/cml_div23.sch | npn13G2, rppd |
| CML to CMOS, CMOS to CML | circuits/cml_to_cmos.sch, circuits/cmos_to_cml.sch | npn13G2, MOS |
| CMOS 2/3 cell 3 | circuits/div23_cmos.sch | kit standard cells |
| divider chain | circuits/divider.spice | the four cells and converters |
| counter | circuits/counter.sch | kit standard cells |
| PFD | circuits/pfd.sch | kit standard cells |
| charge pump | circuits/pump.sch | sg13_lv MOS |
| loop filter | circuits/loop_filter.sch | rppd, cap_cmim, hold switch |
| loop top | circuits/loop.spice | all of the above |
| calibration logic | logic/calibration.sv, logic/loop_logic.sv | SystemVerilog, co-simulated through d_cosim and Verilator |

## Results

Every figure below is from the schematic (transistor level, with estimated wire loads) in ngspice 45 on the IHP SG13G2 models, at the corners of signoff/blequa.limits.toml: typ (tt, 1.2 V and 2.5 V, 27 °C), slow (ss, wcs, 1.14 V and 2.375 V, 125 °C) and fast (ff, bcs, 1.26 V and 2.625 V, −40 °C). No figure comes from the model yet, and none from an extracted layout. The run that made each figure is named in the last column.

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest frequency, code 31 at 0.3 V (GHz) | 1.198 | 0.936 | 1.530 | at most 1.6 | `ring` bench |
| highest frequency, code 0 at 0.9 V (GHz) | 5.17 | 3.94 | 6.60 | at least 3.1 | `ring` bench |
| least overlap of adjacent bands (%) | 66.6 | 60.1 | 71.5 | at least 20 | `ring` bench |
| vctrl capacitance of the varactors (fF) | 157 | 139 | 192 | | `ring` bench |
| largest npn13G2 Vce in the ring (V) | 1.13 | 1.04 | 1.19 | 1.6 | `ring` bench |
| largest lv MOS terminal voltage in the ring (V) | 1.23 | 1.18 | 1.28 | 1.32 | `ring` bench |
| code 0 frequency change from −40 to 125 °C at 0.6 V (%) | −20.2 | −21.0 | −21.2 | | `ring` bench (second review, case 4: open) |
| calibration residues, N = 20 | −4, 0 from band 15 | −5, −1, +3 from band 9 | −4, +1, −1 from band 22 | | `loop` bench, settling run |
| band kept, band moves | 16, 1 | 10, 3 | 23, 2 | at least 1 move | `loop` bench, settling run |
| varactor capacitance on vctrl in the ring fit, code 16 (fF) | 170 | 149 | 204 | | `loop` bench, ring fit |
| phase error over the last 10 reference cycles at 2.5 us (ps) | 37.7 | 34.7 | 82.3 | 50 | `loop` bench, settling run; not met at fast (doc/notes/loop-settle-ringing.md) |
| settled within 50 ps from (us) | 1.70 | 2.33 | not settled | | `loop` bench, settling run |
| feedback periods after release without N = 20 ring cycles | 0 of 13 | 0 of 13 | 0 of 12 | 0 | `loop_transistors` bench, transistor run |
| phase error at release and ten detector pairs later (ps) | +5515, +211 | +6259, −1137 | +1336, +209 | | `loop_transistors` bench, transistor run |
| vctrl change over those ten pairs (mV), right sign | +188, yes | +154, yes | +93, yes | right sign | `loop_transistors` bench, transistor run |
| up/dn overlap in lock (ns) | 0.784 | 1.120 | 0.568 | 0.4 to 1.3 | `pfd` bench |
| window wrong at 0, ±100, ±400, ±1000, ±2000 ps | 0 | 0 | 0 | 0 | `pfd` bench |
| counter cases wrong (DR-2) | 0 | 0 | 0 | 0 | `counter` bench, f8 at 520, 440, 620 MHz |
| pump current error (%) | 2.9 | 4.4 | 2.9 | 10 | `pump` bench, against s × Iref/4 |
| pump up/dn mismatch (%) | 1.2 | 1.8 | 1.0 | 5 | `pump` bench |
| vctrl settling under hold (ns) | 64 | 83 | 50 | 200 | `pump` bench |
| bias start-up from the supply ramp (ns) | 31.6 | 42.0 | 24.1 | 100 | `bias` bench |
| Icp·R1 proxy (V) | 0.3587 | 0.3595 | 0.3584 | | `bias` bench |
| phase buffer swing into the load at 3.1 GHz (mV) | 361 | 366 | 360 | 300 | `buffer` bench |

doc/plots/tuning_curves.png shows the 32 bands against vctrl at typical, from the `ring` bench on the schematic (`signoff sim signoff/blequa.toml ring --corner typ` at commit c081af5); the grey band is the 1.6 to 3.1 GHz output range. doc/plots/lock_transient.png shows the settling run at typical from `.ci/run` on commit 5bd1103: vctrl, the band code through calibration, and the phase error with the ±50 ps band in grey. `make plots` redraws both, the lock plot from the settling run of the last `signoff run`.

The pump and CML tail currents follow rppd, so that Icp·R1 and the CML swings hold over corners and temperature: the bias bench gives Icp·R1 within 0.3% over the three corners and within 0.2% from −40 to 125 °C. The absolute pump current is therefore about 10% low at slow and 15% high at fast.

The whole loop on transistors takes about 6.5 s of CPU for each simulated nanosecond, and a calibrating run needs about 2.5 us, so it is far over the specification's 30 minutes a corner (doc/notes/loop-cpu-time.md). CI therefore runs the specification's two-run form at every corner, as two benches that run side by side (benches/loop.py):

1. Both start with a ring fit: the transistor ring with its bias, buffers and loads, stepped through nine bands at 0.3, 0.6 and 0.9 V, gives a band law 1/f = a(v) + b(v)·code at that corner.
2. `loop` (benches/loop.py settle), the settling run: ring and divider as stand-ins fitted to that law (benches/loop_models.spice), and the bias, counter, PFD, pump, filter and the calibration logic on transistors and in d_cosim. It starts one band above the target frequency, calibrates, releases and runs to 2.5 us. It gives the residues, band moves and phase error.
3. `loop_transistors` (benches/loop.py transistors), the transistor run: every block on transistors on the fitted target band. The bias, pump and filter nodes that take up to 1 us to settle after power-up are held at their operating point with hold high until 40 ns, and the loop is released at 60 ns with the reference at the fitted frequency divided by N, for twelve reference cycles. It gives the count of ring cycles in each feedback period and whether vctrl moves the way that corrects the phase error, with the error paired as the phase detector pairs its edges (doc/notes/loop-transistor-warmup.md).

The `ring` and loop figures above come from `.ci/run` on a fresh clone of commit 5bd1103 (all on the schematic, the settling run with the fitted ring and divider stand-ins); the ring figures are the same as those of `signoff sim signoff/blequa.toml ring` at each corner at commit c081af5. The loop locks with a static phase offset, the feedback edge early, which the transistor pump causes when the PFD drives it and which grows as C2 shrinks (doc/notes/loop-settle-ringing.md). Until the ring fit measured the varactors' capacitance on vctrl and the stand-in carried it, the offset was 135 ps at typ, 236 ps at slow and 88 ps at fast. build/signoff/blequa/report.json of any later run holds the figures of both runs.

`make lock` runs the whole loop on transistors at typical, calibrating (the `loop_full` bench). It was started once and stopped after an hour of CPU, short of its end, so no figure of it is given here.


## Commands

Two commands do all the set-up on a fresh machine of this kind (IHP SG13G2 kit, ngspice 45, xschem, Verilator and the `signoff` command installed):

| command | what it does |
|---|---|
| `make lock` | the main job: netlists the schematics, builds the logic, and runs the whole loop on transistors at the typical corner, calibrating from one band above the target; prints its figures and writes doc/plots/lock_transient.png |
| `make test` | everything CI runs: installs the Python packages into build/venv, netlists the schematics, builds the logic, runs pytest, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian packages it uses and calls `make test`. `make plots` redraws the plots from the last runs.

The sign-off command `signoff` is a tool this project needs and does not contain. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every specification row not yet met and every part not yet built, each with its reason.

## Layout

| folder | contents |
|---|---|
| circuits/ | one block a file: xschem leaf cells and the SPICE levels above |
| benches/ | ngspice decks, the loop runner and the measurement code |
| logic/ | SystemVerilog |
| model/ | the phase-domain model (not written yet) |
| tests/ | pytest tests, tests/cases/, tests/fixtures/, tests/faults/ |
| doc/ | the design review (doc/design_review.rst), design notes (doc/notes/) and plots (doc/plots/) |
| signoff/ | the configuration, the locked rows and the pending list |
