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
     - Open: the second count runs at mid window until the filter has an edge hold. Cases with a truly unreachable target are in ``tests/calibration_tb.sv``.
   * - DR-5
     - Loop-gain spread exceeds the 55° window: a beta-multiplier pump gives Icp·R1 ×1.5 at slow and ×0.7 at fast, an S-shaped varactor gives Kvco 0.35 to 0.6 of its mid value, and the varactors load vctrl by their capacitance.
     - blocks bandwidth and margin rows
     - Pump and tails from a Vbe/rppd reference, staggered varactor slices, R1 ≈ 35 kΩ, C1 ≈ 6 pF, C2 ≈ 250 fF with the varactors, s ≈ 12 to 22.
     - ``bias`` bench prints Icp·R1 at each corner; ``ring`` bench prints Kvco at 0.35, 0.6 and 0.85 V and the vctrl capacitance. The model's bandwidth and margin rows are open.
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
     - Open: the ring bench reports the drift of one band; a case keeping the code chosen at one extreme comes with the corner crossings.
   * - R2-5
     - Icp·R1 proportional to Vbe falls 1.46× from −40 to 125 °C, so with the Kvco spread the bandwidth ratio reaches 2.19 against 2.0.
     - blocks margin row
     - A PTAT term in the pump reference so that Icp·R1 is nearly flat over temperature.
     - ``bias`` bench prints Icp·R1; the model's bandwidth rows are open.
