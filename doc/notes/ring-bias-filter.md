# Ring bias filter and its bypass

The ring's tail and follower gates (64 units of sg13_hv_nmos w=20u l=1u ng=4, about 4.6 pF) hang on vbtf, an internal node fed from the vbt port through RBT, an rppd of w=0.5 µm and l=140 µm with nine bends (722 kΩ at typical sheet resistance). CBT, a cap_cmim of 31.6 by 31.6 µm (1.5 pF), sits on vbtf beside the gates. The resistor's noise and the bias cell's are cut above a corner of 31 to 44 kHz. A switch across RBT shorts it while the bypass input is high, so that vbtf follows vbt during start-up, and the sequencer opens it after its start-up count.

| port | direction | function |
|---|---|---|
| vbt | in | tail and follower bias from the bias cell |
| bypass | in, vdd logic | high: RBT shorted; low: filter in |

The subcircuit's ports read `vcc vdd gnd vbt vcas vctrl bypass b0 b1 b2 b3 b4 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n`.

## Switch

vbt sits at 0.86 to 0.98 V over the corners (0.90 to 0.98 V at typical and slow), so an nMOS gated from the 1.14 to 1.26 V vdd has only 0.16 to 0.40 V from gate to source and is off at slow. An hv device would need a level shifter to vcc. The switch is therefore one lv pMOS, MBP (w=2u l=0.13u), whose source is vbt and whose gate goes to ground, so its drive is vbt itself at every corner. Its n-well is tied to vbt, so its drain junction on vbtf carries no bias. The gate is driven by an inverter (MIP w=1u, MIN w=0.5u, both l=0.13u) supplied from vbt, so the open switch sees 0 V from gate to source and from gate to drain, and draws no gate current through vbtf.

| figure | typ | slow | fast | slow, −40 °C | fast, 125 °C |
|---|---|---|---|---|---|
| vbt (V) | 0.916 | 0.976 | 0.859 | 0.938 | 0.912 |
| filter corner, bypass open (kHz) | 34.5 | 30.9 | 38.6 | 31.6 | 44.1 |
| bypass corner, closed (MHz) | 17.0 | 14.9 | 20.2 | 15.1 | 21.1 |
| step on vbtf when the bypass opens (mV) | 0.175 | 0.184 | 0.168 | 0.170 | 0.186 |
| vbt − vbtf at the operating point, open (µV) | −0.006 | −0.008 | −0.006 | −0.009 | −0.006 |

The figures are from `signoff sim signoff/blequa.toml ring_startup --corner X` on commit 874731d (schematic). The last column is the fast corner at 125 °C and 1.26 V, one of the row's temperatures. The corners come from an AC run at the operating point with a current into vbt, and the step is vbtf 3 ns after the opening less vbtf 0.1 ns before it. The closed switch settles vbtf in about 10 ns. At fast and 125 °C the open switch still conducts below threshold, about 3.9 MΩ across RBT, which raises that corner from 38.6 to 44.9 kHz (with RBT at 700 kΩ, checked at the ff, 1.14 V, 125 °C crossing). RBT was lengthened from 136 to 140 µm for this, which moved the slow corner from 31.8 to 30.9 kHz. At the ff, 1.14 V, 125 °C crossing (`signoff sim benches/crossings.toml ring_startup --corner fast_hot_low` on 967fa52) the corner is 43.8 kHz, the leakage −0.006 µV and vbt_error_mv 0.180 mV.

## Start-up

benches/ring_startup.sp starts the bias cell, the ring with its filter and the four buffers with their loads from a 5 ns supply ramp, with en from a tie cell and bypass from a kit buffer. The logic leaves reset at 50 ns and clocks on the reference, whose first rising edge after reset is at 53 ns. The sequencer clears bypass on edge STARTUP_CYCLES and calibration raises gate on edge STARTUP_CYCLES + 2, so with 20 cycles the bypass opens at 243.3 ns and the first gate at 263.3 ns (both include 0.3 ns through the reference inverters, bridges and buffer). This is the earliest opening, with no register write after reset. In the loop bench, loop_logic writes N on the first edge and restarts on the second, which delays both by two edges, the same as 22 cycles here. The deck prints vbt_error_mv, vbtf at the first gate less vbtf at the operating point with the supplies at their final levels, en high and the bypass open. The row ring_bias_startup holds it within ±0.7 mV at −40, 27 and 125 °C at every corner, so slow at −40 °C is the slow and cold crossing.

The four phase pairs are each shorted by 1 Ω. The pairs are balanced at every DC level, so the bias is unchanged, while an oscillating ring takes the time step down to about 20 ps and the run from 8 to about 140 CPU seconds. The same deck with the resistors at 1 TΩ and a 20 ps step at typical (142 CPU s, on eb3c5c8) showed a ripple of 0.48 mV peak to peak on vbtf, whose mean over the reference period before the gate was 0.156 mV above the final level, against 0.154 mV from the held ring. A run with the largest step halved to 0.25 ns agreed within 0.004 mV at typical and slow.

vbt_error_mv by start-up count, the same deck on 874731d with `--at cycles=N`:

| STARTUP_CYCLES | bypass opens (ns) | first gate (ns) | typ | slow | fast | slow, −40 °C |
|---|---|---|---|---|---|---|
| 14 | 183.3 | 203.3 | −0.212 | −1.866 | 0.100 | −1.468 |
| 16 | 203.3 | 223.3 | 0.028 | −0.702 | 0.145 | −0.527 |
| 17 | 213.3 | 233.3 | 0.084 | −0.398 | 0.154 | −0.285 |
| 18 | 223.3 | 243.3 | 0.119 | −0.199 | 0.160 | −0.127 |
| 20 | 243.3 | 263.3 | 0.154 | 0.018 | 0.165 | 0.044 |
| 22 | 263.3 | 283.3 | 0.167 | 0.112 | 0.166 | 0.116 |

At 20 cycles the row reads 0.149 to 0.154 mV at typical, 0.018 to 0.051 mV at slow and 0.165 to 0.184 mV at fast over the three temperatures, in 8 to 18 CPU seconds a run. The slow corner settles last, through the bias cell's own slow approach of vbt. The shortest count that leaves a margin of about 0.5 mV at every corner is 18 (−0.199 mV at slow), and 17 leaves 0.3 mV. The positive residue at 20 cycles and above is the switch's charge.

## Ring benches with the bypass closed

The ring, ring_top and spur benches tie bypass to vdd. `signoff sim signoff/blequa.toml ring` before (commit b21bdaf, typ only) and after (typ on eb3c5c8, slow on eb3c5c8, fast on 874731d), all schematic:

| figure | typ before | typ after | slow after | fast after |
|---|---|---|---|---|
| lowest frequency, code 31 at 0.9 V (GHz) | 1.1059 | 1.1063 | 0.9665 | 1.3087 |
| highest frequency, code 0 at 0.3 V (GHz) | 4.7934 | 4.7917 | 4.0271 | 5.6627 |
| code 0 at 0.6 V (GHz) | 4.4182 | 4.4176 | 3.7400 | 5.2021 |
| least overlap of adjacent bands (%) | 71.80 | 71.76 | 72.18 | 71.33 |
| span, least and most (%) | 17.68, 18.90 | 17.64, 18.85 | 15.76, 17.97 | 17.71, 18.74 |
| α | 9.865 | 9.872 | 9.947 | 10.016 |
| Kvco at 0.6 V, codes 0 and 31 (MHz/V) | −1371, −344 | −1368, −344 | −1127, −286 | −1568, −399 |
| Kvco edges over mid, least and most | 0.642, 1.430 | 0.642, 1.427 | 0.383, 1.267 | 0.776, 1.547 |
| vctrl capacitance, codes 0, 15, 31 (fF) | 823, 798, 825 | 790, 798, 826 | 773, 781, 794 | 814, 853, 872 |
| drift, worst (%) | 4.04 | 4.05 | 3.70 | 4.05 |
| hold margin (MHz) | 33.50 | 33.36 | 30.84 | 31.40 |
| largest npn13G2 Vce (V) | 1.104 | 1.104 | 1.115 | 1.095 |
| largest lv MOS terminal voltage (V) | 1.226 | 1.226 | 1.172 | 1.272 |

The before run used the netlist and deck of b21bdaf. At slow and fast the after figures lie within 1% of the README's ring table, whose slow and fast rows for code 0 at 0.6 V, span, α and Kvco at 0.6 V come from an older deck. The bench took 276, 297 and 387 CPU seconds at typ, slow and fast. ring_top's f_high_ghz reads 4.8029, 4.0283 and 5.6886 GHz before and 4.8030, 4.0285 and 5.6885 GHz after, at typ, slow and fast. The ring bench's lv check now includes vdd, vbt, vbtf and the switch's gate. The spur bench at typ on 967fa52 reads static offsets of +14.8, +3.4 and −3.2 ps and a reference spur of −55.3 dBc, as in the README's table.

Code 0's vctrl capacitance fell by 33 fF. In the bench's 3.7 ns transient from the operating point, vbtf rises up to about 1.2 mV above vbt as the ring's swing grows, and then settles through the closed switch's 10 ns, where vbt alone settled at the bias cell's diode. The charge step at code 0 is read within that transient, and that is the likely cause. It has not been traced further.

## Failures met

A transmission gate with the pMOS's n-well at vdd put 27 µV across RBT at slow, which tying the well to vbt removed, so it came from the pMOS drain junction in the vdd well. With the n-well at vbt and the lv nMOS kept, 0.59 µV remained at slow from the nMOS drain junction to the substrate. The pMOS alone, with its off gate at vdd, left 0.05 µV at slow but 0.36 µV at fast and 0.75 µV at the ff, 1.14 V, 125 °C crossing. That leak grew with the process much more than with temperature, which points at gate current across the 0.2 to 0.4 V from the off gate to vbtf. Supplying the inverter from vbt removed it (below 0.01 µV at every corner), at the cost of the subthreshold conduction described above.

A half-size dummy pMOS on vbtf, gated by bypass, cancelled the switch's charge to 0.003 mV, but its gate current when on put 2.7 µV (slow) and 6.2 µV (fast) across RBT, so it was dropped. A 1 µm switch halved the step but left vbtf 1.5 mV behind vbt when the bypass opened at slow, and vbt_error_mv read −2.3 mV, so the switch stayed at 2 µm.

The first form of the bench let the ring oscillate from about 60 ns and took 130 CPU seconds at typical, which is why the pairs are now shorted. An operating point with reltol at 1e-7 to read the leakage failed at slow, where the npn13G2 thermal limiter received NaN, so the leakage is read from the default operating point, which agreed at typical with the tight one to within 0.1%.
