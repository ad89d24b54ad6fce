# Transistor run does not start in lock

The first ten-cycle transistor run was released 45 ns after the supplies ramp, on the settled band, with the reference set to the fitted band frequency at mid window. Its feedback period was still falling from 10.78 ns to 9.87 ns over the first 90 ns, and it lagged the reference by 3.0 ns at release and 4.8 ns ten cycles later. In CI it failed in two ways. At typ, the error passed half a reference period, so the nearest-edge pairing flipped its sign and the correction was judged wrong (mean -2414 ps against a vctrl rise of 19.5 mV). At slow, only nine edges paired within half a period, and the bench stopped.

Two causes were found. A ring bench deck with the bias (supplies ramped from zero, 250 ns, typ, band 16) shows the ring starting at about 45 ns and its period falling from 544 ps at 50 ns to 484.3 ps at 110 ns, while vbn rises to 0.93 V and vcas falls from 2.50 V to 2.29 V. A lock run with the pump on transistors shows the pump's reference gate node (ipump) falling from 1.12 V at 40 ns to 0.81 V only at about 500 ns: it carries about 17 pF (the current-source gates and a 5.5 pF decoupling cap_cmim) and is charged by the 10 uA reference. The pump's replica loop holds its dn gate near 50 mV until then, so the dn current is nearly zero. A run released at 110 ns, with the detector pairing below, still showed vctrl falling by 112 mV at release and by 73 mV over ten cycles while the feedback lagged by 4.1 to 4.4 ns (typ, band 16).

Starting from a DC operating point of the whole loop did not work. With the default operating point and with ngspice's transient operating point (optran), gmin stepping reported "the temperature limiting function received NaN" (the npn13G2 self-heating) and the transient then stopped at its first time point ("timestep too small"). With the slow nodes forced by .ic and the first iteration skipped, the operating point was still in gmin stepping after 75 s and was stopped. A start with uic and the supplies at their levels from t = 0 stopped at its first time point on a load-pair npn13G2.

The fix, in benches/loop.py:

- The run takes the operating point of the bias, pump and filter alone (ring, buffers, divider, counter and PFD left out, hold high, up and dn tied low), which converges in seconds and gives ipump 0.804 V, the pump's dn gate 0.338 V, vbn 0.930 V, vcas 2.294 V and the hold level 0.595 V at typ. Bench switches of 100 Ohm hold those nodes at these voltages from the end of the supply ramp to 40 ns. Holding them from t = 0 instead drove the CML tails during the supply ramp, and the run stopped at 4.1 ns on a divider npn13G2.
- The phase error is paired as the tri-state detector pairs its edges (loop_measure.detector_errors), so an error beyond half a period keeps its sign.
- The run is its own bench (loop_transistors), with its own ring fit, and takes the fitted target band, so that it runs beside the settling run.

## Released near lock

Released with the reference at the fitted frequency, the run still started 1.3 to 6.3 ns off and was 0.2 to 1.1 ns off ten cycles later, so it showed only the sign of the correction. It now takes the reference from the ring itself, in one ngspice run. After the presets, the run pauses (ngspice `stop when`) once two feedback edges have passed 45 ns, measures their period, moves the reference source (`alter` of its pulse) so that its edges lead the next feedback edges by 200 ps, moves the fall of hold to two reference periods later, and resumes. The idle counter is reduced to the three kit flops on its clock input. At typ on the first loop's blocks (development run on commit 2ecab96's code with its presets), the first detector pair after release was 194 ps, every feedback period after release held 20 ring cycles, and vctrl moved the way that corrects the error.

A start from the whole loop's DC operating point was tried again on that code, since it would need no presets. It converged at typ and gave a feedback period within 0.5% of its final value from 25 ns on, but at the slow and fast corners the operating point failed with "the temperature limiting function received NaN" and "timestep too small", as before. Without the divider it converged, so the divider's CML cells are where gmin stepping fails. The presets stay.

## With the switched-slice ring

On commit c2d4480 (switched-slice ring, cascoded pump, 25 pF filter), `signoff sim signoff/blequa.toml loop_transistors --corner typ` held 20 ring cycles in every one of the 13 feedback periods after release, and vctrl moved by −388 mV over the ten detector pairs, the way that corrects the error. The run did not start near lock, however. The feedback period measured at the pause gave a reference of 117.9 MHz, and the first pair after release was 994 ps off, growing to 5.7 ns after ten pairs. The ring's frequency falls for some tens of nanoseconds after its start, while the slice channels and their coupling capacitors return to their levels through the feed resistors, so the two feedback edges after 45 ns are faster than the ring in lock. The count and correction rows hold, and a start nearer lock needs the slice channels preset as well.

## Presets for the ring and the period after the divider's first edge

In the clean-clone run of 5446c97 the slow corner's transistor run was released 7.9 ns off and the correction was judged wrong. A rerun at slow (`signoff sim signoff/blequa.toml loop_transistors --corner slow`, working tree on c333b55) read a reference of 116.2 MHz at the pause where the ring ran near 1.91 GHz. The feedback edges after 45 ns were 46.4, 55.0, 65.8 and 76.1 ns apart by 8.6 and 10.8 ns: the divider's first edge after the presets comes from its start-up state, and only 15 ring cycles lay between the two edges that the retime read. The ring's slice nodes had been given presets in that run as well, and they alone did not move the start.

The run now reads the period from the second and third feedback edges after 45 ns and pauses one period later. The bias cell's ring and hold outputs (vbt, ihold) and the ring's slice nodes and feed levels are preset with the others, from an operating point that now includes the ring. At slow the reference then read 100.67 MHz, the first detector pair after release was 15 ps and the last of ten −502 ps, every feedback period held 20 ring cycles, and the correction sign held. The ring's period still falls by about 1% over the next 40 ns, which is why the pairs drift towards the feedback side after release.

## Correction judged on vctrl averaged over a period

In the clean-clone `.ci/run` of commit 94d9cd5, with the make-before-break pump, the typical transistor run failed loop_correction: its ten detector pairs averaged +219 ps (the feedback late) while vctrl read 0.7 mV higher at the last pair's edge than at the first. vctrl at a detector edge carries the pump's current through R1 at that instant, and the ring's own drift after the presets holds the error near 200 ps over the ten cycles, so the level moves by only some millivolts and a single sample can read either way. Reading the filter's C1 node at the same two edges instead (a development run of commit f675c64) passed at typ with −2.8 mV but read −0.13 mV at slow against a mean error of −257 ps, so it was dropped.

The check now compares vctrl averaged over the reference period that starts at the first pair with vctrl averaged over the period that ends at the last pair. Applied to the waveforms of the same clean-clone run, it gives −8.5 mV at typ (mean error +219 ps), +16.3 mV at slow (−257 ps) and −9.2 mV at fast (+262 ps), each the direction that corrects the error of a ring whose frequency falls with vctrl. The transistor run itself was not rerun with this measurement.

## Presets to 25 ns

The transistor run is the longest bench of CI and starts last among the long ones, so its length sets the end of the spec check. The presets now end at 25 ns instead of 40 ns, and the run is released at about 85 ns instead of 104 ns. `signoff sim signoff/blequa.toml loop_transistors` on 62c8935 with that change (a worktree of its own) met loop_count and loop_correction at every corner:

| figure | typ | slow | fast |
|---|---|---|---|
| first and tenth detector pair after release (ps) | +321, +682 | −27, −685 | +496, +901 |
| mean of the ten pairs (ps) | +552 | −400 | +811 |
| vctrl change, averaged over a period (mV) | −23.2 | +19.6 | −44.0 |
| cpu_s (CPU s of the presets to 40 ns, clean-clone run of 94d9cd5) | 1024 (1385) | 986 (1316) | 1389 (1750) |

The ring's frequency still falls for some tens of nanoseconds after the presets end, so the error grows over the ten cycles to 0.7 to 0.9 ns, against 0.2 to 0.5 ns with the presets to 40 ns. The release stays within 0.5 ns of lock, against 1.3 to 6.3 ns before the presets.
