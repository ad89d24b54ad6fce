Design review
=============

The plan was reviewed twice before design work, by readers who had only the requirements and the plan. Each finding below was shown with a worked case. The table gives the case, its severity, the fix that the design now carries (or the reason for none) and the test or run that covers it. Findings marked "open" wait for the part named in the last column, and stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - The window sampled up or dn 300 ps after the reference edge. Kit flip-flops hold both high for 0.4 to 1.3 ns in lock, so the window was high every cycle, lock never set, and an armed loss of lock restarted calibration every 40 ns. The rule was also blind to a leading feedback edge.
     - blocks lock
     - Window set when up XOR dn outlasts a 300 ps kit delay, either sign, latched for one reference cycle. Loss of lock armed only after lock.
     - ``pfd`` bench at typ, slow and fast, offsets 0, ±100, ±400, ±1000 and ±2000 ps (``pfd_window_errors``). The lock detector is open.
   * - DR-2
     - A down-counter preset to 4N borrows whenever M > 4N, so the borrow is the sign of R. At N = 16 from code 15 (M = 79) the plan read R = −128 and folded to code 31.
     - blocks lock
     - {borrow, q} read as the 9-bit signed residue. M never exceeds 4N + 256, so one wrap at most.
     - ``counter`` bench (preset 64 with 79 edges, 124 with 156, 80 with 79) at typ, slow and fast; fold cases M = 4N − 1, 4N, 4N + 1, 4N + 130 in ``tests/calibration_tb.sv``; the loop bench starts one band above the target frequency.
   * - DR-3
     - The band step in MHz grows as f², so a fold sized at the current code overshot upwards (N = 31 from code 15 jumped to code 0 and kept it).
     - blocks lock for upper N
     - Fold in period, Δcode = −(α + code)·R/(4N), with α from the ring bench. |R| compared only between adjacent codes, with a walk back after a long move.
     - Sweep of N = 16 to 31 from codes 0, 15 and 31 over five band laws in ``tests/calibration_tb.sv`` (kept band within step/2 + 25 MHz, at most 5 counts).
   * - DR-4
     - End codes judged at mid window raise false flags (N = 16 at fast, N = 31 at slow).
     - false status
     - One more count at the window edge on the target's side before the flag is set.
     - The filter holds 0.3 and 0.9 V as well as 0.6 V (``pump`` bench, ``filter_hold``); the logic bench runs the edge count against the model with targets reached only at a window edge, and cases with a truly unreachable target are in ``tests/calibration_tb.sv``. The loop benches run N = 20, which never needs the edge count.
   * - DR-5
     - Loop-gain spread exceeds the 55° window: a beta-multiplier pump gives Icp·R1 ×1.5 at slow and ×0.7 at fast, an S-shaped varactor gives Kvco 0.35 to 0.6 of its mid value, and the varactors load vctrl by their capacitance.
     - blocks bandwidth and margin rows
     - Pump from a Vbe/rppd reference, staggered varactor slices switched with the bank bits (R3-1), R1 ≈ 14 kΩ, C1 ≈ 25 pF and about 1 pF on vctrl (R3-7), s ≈ 21 to 23.
     - ``bias`` bench prints Icp·R1 at each corner; ``ring`` bench prints Kvco at 0.35, 0.6 and 0.85 V and the vctrl capacitance; ``model`` bench bandwidth and margin rows.
   * - DR-6
     - A pair driven through a follower has 2 Vbe across its off transistor (1.84 V at −40 °C), above the npn13G2's 1.6 V.
     - exceeds a kit rating
     - Ring and buffer pairs cascoded by npn13G2 with the base about 0.2 V below vcc.
     - ``ring`` and ``buffer`` benches print the largest Vce of any npn13G2 over a cycle.
   * - DR-7
     - Swapping the XOR's ports does not invert its output, so the chop cancelled only the comparator offset.
     - blocks quadrature
     - Input chop with an inverted decision for duty. For skew, see the second review (case 3).
     - Open: comes with the corrector.
   * - DR-8
     - The loop deck's CPU time was underestimated (21 to 46 minutes against 25).
     - misses the CI aim
     - The loop deck is timed over its first 20 ns before more is built on it; lean counter; two-run form where a corner exceeds 30 minutes.
     - The loop bench prints ``cpu_s``; the README's results table gives it per run.
   * - DR-9
     - At slow the bands fall by about 0.83, leaving 12% for the extracted layout.
     - thin range margin
     - Code 0 at mid window at least 4.2 GHz and code 31 at most 1.3 GHz on the typical schematic with wire loads.
     - ``ring`` bench at typ, slow and fast; the extracted ring is open.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - N written before the first lock leaves the loop on the old band for ever, because only loss of lock (armed after lock) restarts calibration.
     - no lock, no flag
     - Calibration restarts on every write of N and when lock is not reached within a fixed time after release.
     - Open: comes with the register block and the sequencer, with both cases in the logic bench.
   * - R2-2
     - A window pulse that ends with the XOR is never sampled by the lock detector on the reference clock, so a 2 ns error reads as lock.
     - false lock
     - Window is a latched result for each comparison, held over the next reference cycle.
     - ``pfd`` bench cases at +2 and −2 ns, sampled on the reference edge.
   * - R2-3
     - With the input chop on both pairs, XOR(Ib, Qb) equals XOR(I, Q), so the inverted decision cancels the skew signal itself.
     - skew trim inert
     - For skew, only I is swapped with Ib and the decision inverted; the two-pair swap stays for duty.
     - Open: comes with the detector, with a known skew of each sign.
   * - R2-4
     - A band chosen at −40 °C loses lock at 125 °C, because the ring drifts by more than the margin left in the band.
     - loss of lock in use
     - Half-span sized for step/2 + 25 MHz plus the drift over temperature and supply.
     - ``ring`` bench row ``ring_hold`` at every corner (R3-1).
   * - R2-5
     - Icp·R1 proportional to Vbe falls 1.46× from −40 to 125 °C, so with the Kvco spread the bandwidth ratio reaches 2.19 against 2.0.
     - blocks margin row
     - A PTAT term in the pump reference so that Icp·R1 is nearly flat over temperature.
     - ``bias`` bench prints Icp·R1; the model's bandwidth rows are open.

Review of the first loop
------------------------

The first loop was reviewed as built, with its CI run, a whole-loop run on transistors at typical and the fold bench run with band laws outside its own range. R3-7 to R3-11 come from a second reading of the revised plan. "Open" marks a finding whose row is not met yet; it stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R3-1
     - At fixed code and vctrl the ring slowed by 13% (code 31) to 21% (code 0) from −40 to 125 °C, so a band chosen cold was 807 to 888 MHz out of reach hot.
     - loses lock in use
     - PTAT tails and followers from the bias cell's vbt line, and a varactor slice switched with each bank bit on the ring side, every varactor gate on vctrl.
     - ``ring`` bench row ``ring_hold``: a band left step/2 + 25 MHz off at one temperature extreme still reaches the target at the other, both ways, at vcc ±5%, at every corner. Drift at the window edges (4.05% worst) and Kvco flatness are open.
   * - R3-2
     - The settling run locked 38 ps off at typ and 82 ps at fast, from the pump driven by the PFD.
     - fails lock_corners
     - Pump with hv cascodes, one shared cascode a side, steering pairs switched make-before-break from two NANDs with equal drivers, and a two-stage dummy follower (``doc/notes/pump-offset.md``).
     - ``spur`` bench row ``pump_offset`` at 0.3, 0.6 and 0.9 V, and ``lock_corners`` (met at every corner). A two-stage dummy follower holds the dummy within 0.13 mV of out. Open: the offset at fast 0.3 V (28.6 ps), mostly the PFD's wider dn pulse.
   * - R3-3
     - The transistor run started half a reference period off, so it could not be compared with the model.
     - model_agreement unmeasured
     - The transistor run presets its slow nodes and the ring's slice nodes, reads the period from the second and third feedback edges, moves the reference to lead them by 200 ps and releases hold two periods later.
     - ``loop_transistors`` bench (count and correction rows).
   * - R3-4
     - The fold trusted α and could keep a code it never counted.
     - no lock at some N
     - α a register, only counted codes kept, slope from two counts and a halved bracket.
     - Fold bench (``tests/calibration_tb.sv``) over α ±40% with starts at both ends of the range; logic bench cases.
   * - R3-5
     - ``.ci/run`` took 72 minutes on 8 cores, and the divider bench had no row.
     - CI fails at landing
     - Each bench prints cpu_s; the divider bench has rows at N = 16, 20, 31 and force2.
     - The README gives each bench's cpu_s. The clean-clone ``.ci/run`` of d1f11ec took 33 minutes on 8 cores; the loop bench at every corner, the transistor run at typ and fast and the short benches together still exceed their budgets.
   * - R3-6
     - ``make lock`` aborted at 1.30 µs with a time step too small in CML cell 2.
     - the main job fails
     - Newton breaks down at the CML clock edges above about 11.5 ps of step; the whole-loop run keeps its largest step at 5 ps (``doc/notes/divider-timestep-abort.md``).
     - ``make lock``, recorded in the README: on 502dc28 it calibrated on transistors, released at 0.99 µs and held within 50 ps from 1.16 µs, and was stopped when the session ended, past 1.75 µs.
   * - R3-7
     - Switched varactor slices load vctrl, so with C1 = 6 pF no bandwidth reaches 55°.
     - fails phase_margin
     - The ring puts 0.8 to 1.0 pF on vctrl at every code; C1 is 25 pF and R1 14 kΩ.
     - ``model`` bench margin per band at every corner. Open: the ring's gain spread over the window sets the margin and the least bandwidth (``doc/notes/loop-margin.md``).
   * - R3-8
     - The hold sat at vdd/2 and the gain fell to a third of mid at the window's top.
     - loses lock in use
     - Hold levels from ihold into an rppd ladder (0.3, 0.6 and 0.9 V), with a follower that runs only in hold.
     - ``pump`` bench row ``filter_hold`` and the ring's ``ring_hold`` row.
   * - R3-9
     - The transistor run could not carry the comparison with the model.
     - model_agreement blind
     - The settling run steps the reference by 200 ps after lock, and the model takes the same step with the parameters that the same bench measured.
     - ``loop.model_error_pct`` at every corner, with the step at 4.0 µs once the slow corner's pull-in tail is over (``doc/notes/loop-settle-stop.md``).
   * - R3-10
     - The pump rows allowed 5% mismatch and 6 fC of charge, far above what a 20 ps offset needs.
     - fails lock_corners
     - Offset budget as mismatch × overlap + charge/Icp; pump_match at 1% and a switched-charge row at 0.3 fC.
     - ``pump`` bench rows ``pump_match`` and ``pump_switch_charge``, with a charge tolerance below the charges they read. Met at typ and fast, open at slow.
   * - R3-11
     - The CI budget did not close.
     - misses the CI aim
     - Ring fits of five codes in the transistor run, the counter as a stand-in in the settling run, circuit faults aimed at short benches, the transistor run's rows first so that signoff starts it early.
     - Each bench's cpu_s in the README.
   * - R3-12
     - The settling run rang at 3.3 MHz with a damping near 0.35, where the linear loop had no complex pole.
     - fails phase_margin in fact
     - The old pump's switched node took back a share of each pulse and its replica loop returned it over about 100 ns. The new pump has no loop on its current (``doc/notes/pump-loop-lag.md``), and the model takes the pump's measured step response.
     - ``model`` bench pump step, and ``model_agreement``.
   * - R3-13
     - The offset put a 20 mV spike on vctrl every reference cycle, about −38 dBc of spur.
     - threatens ref_spur
     - As R3-2.
     - ``spur`` bench at every corner (row ``ref_spur``).
   * - R3-14
     - The divider and counter were judged below the frequency that calibration can visit.
     - wrong band at the top codes
     - Both benches run at code 0's window top plus 5% at each corner.
     - ``divider`` and ``counter`` benches.
   * - R3-15
     - The settling run's ring stand-in missed the transistor ring by up to 1.4 codes.
     - wrong settling figures
     - The stand-in interpolates the ring fit's measured table (nine codes, three control levels).
     - Settling runs from both ends of the code range, outside CI, recorded in ``doc/notes/loop-far-starts.md``.

Review of the logic, model and corners
--------------------------------------

The design was read as built after the logic, the model and the three corners had landed, with a clean-clone CI run of 0e2390b. R4-5 to R4-8 come from a second reading of the revised plan, with hand calculation and a time-step model of the loop. R4-9 came from a further reading of the model against the ring's bias cell, and R4-10 to R4-12 from one more reading of its fix. R4-3, R4-4, R4-6 and R4-7 belong to the margin rework, which is planned after the specification is built. Their rows stay open until then, and the rows that they touch stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R4-1
     - Loss of lock was four wide comparisons in a row on the fine window. At N = 31 from code 31 at typ, a 200 ps reference step held the window high for four cycles and the logic restarted calibration, an outage of over 2 µs. The settling run chose its step's sign against the offset it read, and at fast with a charge tolerance of 1e-17 C it restarted calibration 63 ns after its −200 ps step (0e2390b).
     - false loss of lock
     - Loss of lock is judged on the PFD's coarse slip flag (R4-5). The settling run's step is +300 ps (the reference later) at every corner, never chosen from the offset it reads.
     - ``loop`` bench row ``loop_lock_kept`` at every corner, with the step at the resolved tolerance; ``logic`` bench cases ``phase_step``.
   * - R4-2
     - At ngspice's default charge tolerance the settling run's static error wandered by about 20 ps over a microsecond against the 50 ps of the lock rows.
     - lock rows unresolved
     - The settling run's lock, step and model comparison come from a second part at 1e-17 C, as in the pump and spur benches (``doc/notes/loop-settle-resolved.md``).
     - ``loop`` bench at every corner; the halving check at slow in ``doc/notes/loop-settle-resolved.md``.
   * - R4-3
     - The ring's gain over the window (0.64 to 1.43 of mid at typ) spends the ratio that the bandwidth rows allow, and the pump's on-state noise is about 140 times the channel noise of one saturated MOS, mostly from the scale groups' enable switches.
     - bandwidth_low and phase_margin open; no jitter margin
     - Planned after the specification is built: ring gain within 0.85 to 1.15 of mid, a larger C1 with its hold, low-resistance enable switches with a capacitor on each switched gate, and the ring's noise reduced at its source.
     - ``model`` bench at every corner (bandwidth, margin and jitter by source), and the ``pump`` bench's on-state noise per unit. Open.
   * - R4-4
     - At some crossings the ring's hold runs and the lock runs find no operating point, so there is no figure, and every crossing predates the pump's two-stage follower.
     - unknown behaviour at a corner
     - Planned with the margin rework: start from the supply ramp where the operating point fails, and count a crossing without a figure as a miss.
     - ``make crossings`` on the design after the margin rework. Open.
   * - R4-5
     - Counting wide comparisons on the fine window (24 of 32, or 61 of 64) still trips on steps that the loop rides through, because a phase step leaves a tail of 13 to 18% that decays with the filter zero's 430 ns.
     - false loss of lock
     - The PFD latches a second flag, slip, when up XOR dn outlasts a coarse threshold from a second kit delay chain. Lock is still 16 quiet comparisons on the fine window. Loss of lock, armed once lock is set, is 16 or more slips among the last 32 comparisons.
     - ``pfd`` bench (slip threshold at every corner, row ``pfd_slip``); ``logic`` bench cases ``phase_step`` (±0.5, ±2 and ±5 ns at fc = 2.5 MHz with the fast thresholds), ``slip_count`` and ``loss_and_recovery`` (a band four codes off at N = 31 restarts and locks again).
   * - R4-6
     - The margin arithmetic of the rework left out the pump's own lag with the two-stage follower (3.2 to 3.4° near 4 MHz) and R1's rise at slow.
     - phase_margin and bandwidth_low would stay open
     - Planned with the margin rework: the filter set from the model with the present pump at each corner.
     - ``model`` bench at every corner with the present pump. Open.
   * - R4-7
     - A gate-line filter on the pump's reference lines with its corner well below 100 kHz is still 21% from bias at release, and any difference between up and dn settling becomes a static offset above the fine threshold.
     - lock-time row missed in a real start
     - Planned with the margin rework: a corner near 100 kHz, each series resistor bypassed from reset release through calibration.
     - ``pump`` bench case from bias enable and from a change of s. Open.
   * - R4-8
     - One settling run at 1e-17 C throughout would take about 33 CPU minutes a corner, and CI 51 to 57 minutes on 8 cores.
     - misses the CI budget
     - The settling run is split in time: calibration, release and pull-in at the default tolerance, then 0.9 µs at 1e-17 C in the same transient, from which the lock figure, the step and the model comparison come. A second run from reset with a manual band and presets, the first form, repeated the hold and the pull-in at 1e-17 C, some 2.8 µs, about an hour of CPU a corner with the slip path (doc/notes/loop-settle-resolved.md). The tolerance of the figures is never loosened; the halving check is in the same note.
     - Each bench's cpu_s in the README's CPU table.
   * - R4-9
     - The model took the ring's noise only at its collector and follower nodes and vctrl's through the filter and pump. Every tail and follower current hangs on one line, vbt, which moved the ring at band 6 by 6.9 GHz/V at typ and carried 46 nV/√Hz at 1 MHz from the bias cell's PTAT generator, 12.0 to 12.8 ps of jitter in the closed loop, so that the jitter row read 5.6 to 5.9 ps where it would have read 13.3 to 14.1 ps.
     - jitter row met on paper only
     - Every line that tunes the ring (vbt, vcas and the four slice levels, besides vctrl) is an FM input of the model, S_φ = K² S_v / f² shaped by the loop, with its gain from DC steps in a short ring run and its density from .noise at the corner (``doc/notes/model-ring-lines.md``). vbt is filtered inside the ring (R4-10).
     - ``model`` bench at every corner, with each line's share of jitter_ps; ``tests/test_model_noise.py``.
   * - R4-10
     - A 100 kHz filter on vbt quiet enough for its own resistor needs about 11 pF of cap_cmim, which the bias cell can't charge before the first count's gate: vbt would be 40 to 110 mV short when the bypass opens.
     - wrong band and lock time missed
     - RBT, an rppd of 722 kΩ, from the port vbt to vbtf, the 64 tail and follower gates plus 1.5 pF of cap_cmim: a corner of 30.9 to 44.1 kHz over the corners and temperatures. An lv pMOS in its own well, driven from vbt, bypasses it (``doc/notes/ring-bias-filter.md``).
     - ``ring_startup`` bench, row ``ring_bias_startup``: vbtf's error at the first count's gate within ±0.7 mV at every corner at −40, 27 and 125 °C (0.018 to 0.184 mV on 874731d).
   * - R4-11
     - The bias cell's kick release, its only start-up event, comes before its currents are within 2%, so a bypass opened there leaves every count on starved tails.
     - lock time missed by two to seven times
     - The sequencer opens the bypass at the end of its start-up count of 20 reference cycles and closes it on every restart, which runs the full count again. The start-up bench's sweep of the count gives the margin (18 cycles is the shortest with 0.5 mV left).
     - ``logic`` bench: in every scenario the bypass is high for the first 20 edges after each reset or restart and opens on the 20th; scenario ``bypass_restart``; the reset test covers the output.
   * - R4-12
     - With the filter in the cell, a step at the ring's vbt port reaches the gates as 2 to 6% of the step in a short run, and .noise at the port leaves out the resistor and the filter's shape.
     - the model's vbt share wrong by up to two orders
     - The gain is stepped at the gates in the bench's own copy of the ring with the bypass closed, and the density is read at xring.vbtf with the bypass open. The bench also reads vbt's share with the bypass closed, the filter's resistor shorted.
     - ``model`` bench figures ``jitter_vbt_ps`` and ``jitter_vbt_unfiltered_ps`` at every corner.

Review of the lock detector and the settling run
------------------------------------------------

The repair of the lock detector and of the settling run was read as built on 11dd93b, with a clean-clone CI run, the settling runs read edge by edge, and two cases run outside CI: the settling run at fast with the reference step reversed, and the model released from the settling runs' own data. R5-A to R5-E concern the corrector and stand with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R5-F
     - The settling run at fast with a −300 ps step stopped at 2.104 µs, still at the default charge tolerance, with "timestep too small" at the bias cell's xq3 after the VBIC temperature limiter received NaN. Up to the step the deck differs from CI's only in an idle source's edges. The control script then resumed into a second transient from time zero and ran for about 95 CPU minutes before the bench failed on its log.
     - CI can abort on any change, and a time-out hides the cause
     - The breakdown is trap's, at a detector edge crossed in one long step or at the first step after a source's breakpoint, and the HBT only reports it (``doc/notes/loop-settle-abort.md``). The settling run runs under gear. Every stop and resume of the loop bench checks that the analysis reached its stop and ends ngspice with exit 1 if not, and the bench fails with ngspice's own message.
     - Settling runs at every corner with +300 ps, −300 ps and +2 ns steps (``make settle-steps``), each to its end; ``tests/test_loop_abort.py`` on a deck made to abort.
   * - R5-G
     - The model's response to the settling run's step differed by 13.8, 6.6 and 6.4% (typ, slow, fast) and fell faster than the run, so its loop gain was 10 to 20% high, and the bandwidth, margin and jitter figures carried that error.
     - rows judged on a biased model
     - The model bench's detector-and-pump decks ran at the default charge tolerance and read the pump's response 18% high at typ. They now run at 1e-16 C, which reads the response of 1e-17 C within 0.03%. The ring stand-in followed a period quadratic and the model a frequency quadratic through the same points, 2 to 3% apart in gain. The stand-in now follows the model's own band law (``doc/notes/model-loop-gain.md``).
     - ``loop.model_error_pct`` at every corner in the ``loop`` bench; the stand-in's frequency against the law in ``tests/test_loop_models.py``.
   * - R5-H
     - N written through the register port reached no output of blequa_logic, so nothing in the IP drove the counter preset.
     - calibration for a wrong N
     - blequa_logic drives n[4:0] from the register's N.
     - ``tests/logic/preset_tb.sv``
