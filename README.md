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

RESULTS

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
