# Pump static phase offset

The spur bench reads the static offset as the feedback delay at which the net charge of a lock cycle is zero. On commit c333b55 at typical (`signoff sim signoff/blequa.toml spur --corner typ`, schematic) it gave −29.9, +42.7 and −26.0 ps at 0.3, 0.6 and 0.9 V with pump gains of 36.0, 42.7 and 37.3 uA, and the pump bench on the same commit gave 2.65% mismatch and 1.50 fC of switching charge. The offset is the net charge at zero delay over the pump gain, so at s = 17 each femtocoulomb costs about 24 ps.

## Where the charge comes from

The charge was split in a development deck: the spur bench's lock run (transistor PFD, pump, filter and 0.9 pF for the ring) with the feedback edge at zero delay, one lock cycle integrated after three, and parts of the pump replaced by ideal ones. Net charge of the cycle at typical, s = 17, pump of c333b55:

| pump | 0.3 V (fC) | 0.6 V (fC) | 0.9 V (fC) |
|---|---|---|---|
| as drawn | +0.93 | −2.13 | +0.76 |
| ideal switches (2.5 kOhm, no charge), own dummy follower | +0.18 | −0.59 | −0.99 |
| own switches, ideal dummy (a unity-gain source from out) | +1.17 | −1.98 | +0.90 |
| ideal switches and ideal dummy | +0.26 | −0.43 | −0.71 |
| ideal sources (42.5 uA, 0.3 pF on pu and pn), ideal switches and dummy | −0.30 | −0.30 | −0.30 |
| ideal sources without capacitance, 100 Ohm switches, ideal dummy | −0.66 | −0.66 | −0.66 |
| as drawn, s = 0 (no current) | +0.83 | +0.45 | +1.29 |

The last ideal row is the PFD alone. Its dn output rises 19.5 ps before up and falls 4.8 ps before it (up carries the extra input of the window logic), so dn is 14.7 ps wider and −0.66 fC at 42.5 uA is not the pump's. With an ideal pump the spur bench would read about +16 ps at every level. The loop crosses up and dn into the pump, so there this share acts with the opposite sign to the pump's own charge, and only a pump whose own charge is zero gives the same offset in both.

The transmission gates carried most of the rest. Two effects added:

- Charge injection that does not depend on the current, +0.45 to +1.29 fC a cycle at s = 0, about half from each side and of the same sign on both, so up and dn do not cancel it. One drive node (the pass gate's) set the out pair's p gate and the dummy pair's n gate and switched 20 ps before the other, and each pair had one gate from an inverter and one from a pass gate, so the two pairs turned off in different states of each other.
- A current-dependent part that is strongest at 0.6 V (about −1.9 fC at s = 17 after the PFD's share), where both devices of a gate have the least overdrive and the gate drops about 0.1 V at 42.5 uA. It is absent with ideal switches of the same resistance and hardly changes with the capacitance of pu and pn (0.03 to 0.3 pF with ideal sources). Wider gates reduce it.

The follower's offset against out counts most at the slow and fast corners, where the switched nodes carry it into out at every pulse. A DC run of the same pump with out forced, s = 17 and both pulses off, gives dummy − out of −0.8, −0.6 and −0.6 mV at 0.3, 0.6 and 0.9 V at typical, +2.8, −1.7 and −10.3 mV at slow, and −3.4, +0.3 and +4.4 mV at fast. In the lock deck at zero delay the slow corner reads +2.72, −3.10 and −3.17 fC and the fast corner +0.14, −0.42 and +2.14 fC.

## Attempts

Figures of attempts 1 to 5 and 7 are the lock deck's net charge at zero delay, typical, s = 17, at 0.3, 0.6 and 0.9 V, PFD share included (−0.66 fC for a neutral pump).

1. Gate widths with the old drive. 8 um / 3 um gave +3.17, −0.01 and +3.29 fC, 2 um / 0.75 um +0.88, −2.80 and +0.02 fC, and 4 um / 4 um +1.47, −1.39 and +0.30 fC. Wider gates fill the dip at 0.6 V and raise the injection at the window edges by about as much.
2. Shorted compensating devices on pu and pn, driven with the out pair's p gate. A 0.5 um pMOS moved the charge by −0.70, −0.80 and −0.99 fC at s = 0, nearly the same at every level, so it cannot remove the level dependence. Dropped.
3. Make-before-break drive: the out pair turns on before the dummy pair turns off, and the dummy pair turns on before the out pair turns off, so each pair switches while the other holds pu. With a NOR and a NAND and 4 um / 1.5 um gates the charge was −0.23, −2.14 and +0.80 fC, and with 5 um / 5 um gates −0.53, −0.48 and +0.84 fC.
4. Equal drivers for equal devices. The n gates of both pairs now come through pass gates and the p gates of both through inverters, each pair from one NAND (out on = NAND(upn, upn inverted twice), dummy on = NAND(x, x delayed by two inverters), x being upn inverted). Swapping the drivers of attempt 3 for all four gates gave −2.37, −1.13 and −1.66 fC, and the two NANDs gave −1.95, −0.59 and −0.52 fC. Pass gates of 2 um / 4 um and NANDs of 1 um moved the 0.3 V point to −1.04 fC with 0.9 V at −0.01 fC.
5. Cascode drains. The per-group cascodes (31 units of 8 um a side) were replaced by one hv cascode a side of 176 um in 22 fingers, unit density at s = 22, whose fingers share their drains. With attempt 4 this gave −0.76, −0.22 and −0.10 fC, and −0.98, −0.18 and −0.33 fC at s = 22 (PFD share −0.86 fC there). Kept in bad62b3.
6. Follower. Wider or longer mirrors with the tap retuned gave a worst DC offset over the three corners of 6.2 to 10 mV, against 9.2 mV, and moved typical away from zero. A two-stage follower with one gain node for both input pairs does not bias: at 0.9 V the n pair's drain must stay above its tail (about 0.45 V), below the output device's gate level, and the dummy stopped at 0.63 V. Neither was kept.
7. A shorter make-before-break overlap (the dummy NAND on x alone, one gate delay at each edge instead of three and one) gave −0.63, −0.41 and −1.06 fC at typical, −1.68 fC at 0.3 V fast (against −2.39 fC) and −3.64 fC at 0.9 V slow (against −3.16 fC). Not kept.

## Results

Runs of bad62b3 with `signoff sim signoff/blequa.toml spur --corner C` and `... pump --corner C`, schematic. The c333b55 columns at slow and fast come from the same benches on that commit, run in a separate worktree.

| figure | c333b55 typ | bad62b3 typ | c333b55 slow | bad62b3 slow | c333b55 fast | bad62b3 fast |
|---|---|---|---|---|---|---|
| offset at 0.3 V (ps) | −29.9 | +19.4 | −93.0 | −21.7 | −4.5 | +70.0 |
| offset at 0.6 V (ps) | +42.7 | +4.7 | +80.5 | −4.7 | +8.5 | +21.4 |
| offset at 0.9 V (ps) | −26.0 | −1.6 | +110.6 | +106.7 | −57.6 | −12.4 |
| pump gain at 0.3, 0.6, 0.9 V (uA) | 36.0, 42.7, 37.3 | 36.7, 39.5, 36.7 | 29.7, 37.7, 28.2 | 33.6, 38.3, 29.6 | 41.1, 42.7, 41.5 | 39.3, 44.3, 41.1 |
| reference spur (dBc) | −47.2 | −55.2 | −48.2 | −56.2 | −46.8 | −49.9 |
| pump_current (%) | 1.47 | 1.57 | 5.39 | 2.98 | 1.36 | 1.56 |
| pump_match (%) | 2.65 | 0.68 | 5.07 | 2.47 | 2.42 | 1.24 |
| pump_switch_charge (fC) | 1.50 | 1.54 | 2.99 | 2.91 | 1.85 | 1.98 |

At typical the offset now stays within 20 ps at every level, and most of what is left is the PFD's 15 ps. At the slow and fast corners the follower's offset sets the worst level (0.9 V at slow, 0.3 V at fast). At fast the worst level is worse than before (+70.0 ps at 0.3 V against −57.6 ps at 0.9 V), because the old gates' injection happened to offset the follower there. In the lock deck bad62b3 reads +0.69, +0.06 and −3.16 fC at slow and −2.70, −0.94 and +0.29 fC at fast, and with an ideal dummy in place of its follower −0.23, +0.33 and −0.24 fC at slow and −1.41, −0.92 and −0.86 fC at fast. The follower accounts for the slow corner's 0.9 V point and for about half of the fast corner's 0.3 V point, and the rest at fast is the gates' own charge, which the drive sizes balance only at typical. A follower with about ten times the loop gain, or a switched node that does not carry the follower's offset into out, is the next step.

The loop bench's settling run on bad62b3 at typical (`signoff sim signoff/blequa.toml loop --corner typ`, PFD, pump, filter and logic on transistors, ring and divider fitted) locks with the feedback edge 17.0 ps late, and 15.5 ps after the 200 ps step, so lock_typ reads 17.0 ps against 79.4 ps in the README's run on c2d4480. The model difference is 10.1% (12.9% before). In the same run the pump's response to a 200 ps step of the feedback edge is 0.89 of s x Iref / 4 in the first period and 0.97 at its peak, as for c333b55 in its model bench run below.

The same bench at slow and fast (separate run folders) gave a lock error of −100.0 ps before the step and −27.0 ps at its end at slow, where the error had not settled within 50 ps before the step and the model difference is 35.9%, and −13.9 ps before and −14.0 ps after the step at fast with a model difference of 12.8%. The clean-clone run of 5446c97 gave 114.8 ps and 16.3% at slow, and stopped after its step at fast. The cause of the slower settling at slow was not traced.

The model bench at typical (`signoff sim signoff/blequa.toml model --corner typ`) gives a least phase margin of 48.7° on bad62b3 against 54.9° on c333b55, at N = 18 and 0.44 V in both, with the ideal pump at 49.8° and 50.1°. The pump's fitted delay rose from 0.14 to 0.28 ns (the make-before-break logic), its extra gain from 0.91 to 0.97, and its fitted extra response changed from a zero of 1.16 ns to a pole of 17.5 ns and a zero of 15.9 ns. The crossover is 1.78 to 4.34 MHz against 1.68 to 4.16 MHz, and the lock time 2.06 us against 2.08 us. So phase_margin, already open, moves further from its limit, and the pump table was not regenerated for the new pump.

The pump bench's switching charge did not fall with the offset. Its lock cycles run with out on the 1 nF holder behind 10 Ohm, which at the switching edges is far stiffer than the filter and ring load that the pump drives in the loop. With 1 kOhm in series with the holder (development copy of the bench, s = 8, 0.6 V, typical) the switching charge of bad62b3 is −0.27 fC against −1.54 fC with 10 Ohm, and that of c333b55 +0.18 fC against −0.01 fC. The currents of that copy read low because out moves during the single-sided pulses, so the bench itself was not changed.

## Charge tolerance

The charges that these benches read are fractions of a femtocoulomb, while ngspice's default charge tolerance (chgtol) is 10 fC, so the time step control passed over them. In a copy of the pump bench at s = 8, typ, the switching charge at 0.3, 0.6 and 0.9 V read −0.89, −1.54 and −0.94 fC with the bench's 50 ps largest step, −0.41, −0.16 and +0.79 fC with 100 ps, −0.30, −0.49 and −0.21 fC with 25 ps, −0.12, −0.28 and −0.09 fC with 12 ps, and −0.10 and −0.26 fC (0.3 and 0.6 V) with 6 ps. With chgtol = 1e-17 and the 50 ps step it read −0.08, −0.25 and −0.07 fC, within 0.02 fC of the 6 ps run. The pump bench and the spur bench's lock runs now set that tolerance. The 1 kOhm holder of the previous section read −0.27 fC for the same reason, so the stiff holder was not the cause.

| figure (ea90a6c with the tolerance, `signoff sim ... pump` and `... spur`) | typ | slow | fast |
|---|---|---|---|
| pump_switch_charge (fC) | 0.25 | 3.10 | 1.46 |
| pump_match (%) | 0.69 | 2.46 | 1.24 |
| offset at 0.3, 0.6, 0.9 V (ps) | +21.6, +7.6, +3.2 | −22.5, −5.5, +107.0 | +55.1, +8.2, −26.5 |
| reference spur (dBc) | −55.3 | −56.1 | −51.4 |

With the charges resolved, the switching charge at typ meets its row and the offset at typ reads 21.6 ps at 0.3 V against the 19.4 ps of the coarser run, so pump_offset misses at every corner.

8. A dummy load on dn. The PFD's up drives one gate input more than dn (the window logic's or2), so an or2 with one input on dn and the other on gnd was added beside it. The PFD bench at typ read an up/dn skew of −2.5 ps against +2.7 ps and an overlap of 0.792 ns, but the spur bench at typ read +22.0, +6.8 and +3.3 ps, the same as without it. It was not kept.

9. A single-stage complementary folded cascode in place of the follower, with hv cascodes on the pump's vcasp and vcasn and the mirror at the bottom. In a development deck (out forced, s = 17, both pulses off) dummy − out stayed within 0.65 mV at typical and 0.4 mV at fast, but reached +1.9 mV at 0.3 V and −2.5 mV at 0.9 V at slow. At 125 C and 1.14 V each device of the output branch needs about 0.15 V to saturate, and at 0.9 V the top cascode and its source share 0.24 V: the cascode sat at 0.09 V with a gm/gds of 4.5. Longer or wider cascodes and a separate, higher cascode bias did not change this. Not kept.

10. A two-stage follower, kept in 55355ec and described in pump-design.md. The folded cascode of attempt 9 drives a pMOS common-source output stage with a class-A sink and Miller compensation, so no cascode sits at the dummy, and the output device is built from the fold mirror's units at the mirror's current density, so that the first stage rests balanced. In the development deck dummy − out is within 0.05 mV at typical, 0.13 mV at slow and 0.01 mV at fast over 0.3 to 0.9 V, and a 20 mV step of out settles with at most 6% overshoot. The supply current at s = 22 rose by 4 uA at typical.

    The first version had 0.6 pF on the dummy and a sink at a fixed gate. Its DC currents were those of the previous pump (up 20.82 uA, dn 20.69 uA at s = 8, 0.3 V, typical), but the pump bench read 21.01 and 20.73 uA, 1.33% apart. The dummy recovered quickly from its dip in the single-sided pulses, and its tail node carried that recovery into out through the gate capacitance of the out-side input pair. With the input driven from an ideal copy of out the reading fell to 0.94%. A 2.4 pF dummy, a sink gate coupled to the stage's drive through 0.6 pF, and 1.5 pF of Miller capacitance to keep the larger load stable brought the pulsed mismatch to 0.79% at typical.

    | figure | eaf49e5 typ | 55355ec typ | eaf49e5 slow | 55355ec slow | eaf49e5 fast | 55355ec fast |
    |---|---|---|---|---|---|---|
    | offset at 0.3 V (ps) | +21.6 | +18.1 | −22.5 | +8.2 | +55.1 | +28.6 |
    | offset at 0.6 V (ps) | +7.6 | +6.6 | −5.5 | −9.8 | +8.2 | +10.1 |
    | offset at 0.9 V (ps) | +3.2 | −0.1 | +107.0 | +3.8 | −26.5 | −0.2 |
    | pump gain at 0.3, 0.6, 0.9 V (uA) | 37.2, 40.5, 36.5 | 40.0, 42.1, 39.1 | 33.2, 37.5, 29.6 | 36.1, 38.9, 32.0 | 38.7, 42.8, 39.7 | 40.9, 44.2, 42.3 |
    | reference spur (dBc) | −55.3 | −55.5 | −56.1 | −55.7 | −51.4 | −51.9 |
    | pump_current (%) | 1.57 | 1.65 | 2.96 | 2.84 | 1.55 | 1.76 |
    | pump_match (%) | 0.69 | 0.79 | 2.46 | 2.35 | 1.24 | 0.76 |
    | pump_switch_charge (fC) | 0.25 | 0.28 | 3.10 | 1.41 | 1.46 | 0.24 |

    The eaf49e5 columns are runs of `signoff sim signoff/blequa.toml spur --corner C` and, at typical, `... pump --corner typ` on that commit, whose pump is that of bad62b3. Its pump bench figures at slow and fast come from the same bench deck run by hand on its netlist. The 55355ec columns are runs of both benches through signoff, schematic. The offset now meets 20 ps at typical and slow. The pump gain rose by 2 to 3 uA at every point, and the cause was not analysed.

    At fast 0.3 V the offset still misses. The lock deck at zero delay reads −1.22 fC there, −0.83 fC with an ideal dummy, and −0.46 fC with a behavioural pump (48.9 uA, ideal switches) that leaves only the PFD. The follower's remaining share comes from out itself, which moves by +1.3 mV during a 0.6 ns pulse and by −1.8 mV at its end. The dummy cannot follow that within the pulse. With 1.2 pF on the dummy and 1 pF of Miller capacitance the share fell to −0.23 fC (−1.06 fC in all), but the pulsed mismatch at typical rose to 0.90%, so that variant was not kept.

    The pump's response to a phase step was compared in a development run of the model bench's own step deck (its pfd_pump_step, s = 17, 0.9 pF on vctrl, normalised by 2.5 uA × s). At typical the first period gives 0.92 of Icp against 0.90 for eaf49e5, and the last of 16 gives 1.04 against 0.98, with a fitted pole and zero of 17.4 and 15.1 ns against 16.5 and 14.9 ns. At slow the first period gives 0.83 against 0.82 and the last 0.94 against 0.90 (pole and zero 22.1 and 18.9 ns against 18.8 and 16.8 ns), and at fast the new pump delivers more in every period. The response is not slower in any period. The larger final gain comes mainly from the slow part, so the extra phase of the pole-zero pair at 3 MHz grows from 1.7° to 2.3° at typical and from 1.9° to 3.0° at slow. The model bench at typical on 2b6022a (`signoff sim signoff/blequa.toml model --corner typ`, same circuit as 55355ec) confirms it: the pump's step response is 0.92 of Icp in the first period and 1.02 at its peak (0.89 and 0.97 on bad62b3), its fitted extra gain is 1.02 with a pole of 18.8 ns and a zero of 16.6 ns (0.97, 17.5 and 15.9 ns), the crossover is 1.86 to 4.50 MHz, the lock time 2.04 us, and the least phase margin 47.1° against 48.7°, at N = 18 and 0.44 V in both, with 49.8° for the ideal pump. The follower's tracking lag leaves the part of the charge that follows vctrl's settling through R1 and C2 (about 18 ns), and an ideal dummy in the same development run gives 0.97 in the first period and a pole and zero of 17.5 and 16.1 ns. The phase_margin row, already open, moves 1.6° further from its limit. The loop bench's settling run at typical on the same commit (`signoff sim signoff/blequa.toml loop --corner typ`) gives a worst error of 8.9 ps over the last ten edges before the 200 ps step and 20.9 ps over the last ten after it, within 50 ps from 61 ns after the step, so lock_typ reads 20.9 ps against 17.0 ps on bad62b3, and the model difference is 6.4% against 10.1%. At slow the same bench gives −41.8 ps before the step (settled within 50 ps 2.54 us into the run) and 21.6 ps after it, with a model difference of 29.7%, against −100.0 ps, −27.0 ps and 35.9% on bad62b3. At fast it stopped in its pump and filter runs for the reason given below for the model bench. The model bench at slow gives 47.3° at N = 17 and 0.41 V (49.2° for bad62b3 in the clean-clone run of 94d9cd5, 50.4° with the ideal pump), a crossover of 1.73 to 4.16 MHz and a lock time of 2.23 us, with the pump's step response at 0.91 in the first period and a pole and zero of 24.4 and 21.4 ns. At fast the model bench stopped after its DC current runs: the value line of dn at s = 22 ran into an ngspice note in the merged log, so the bench found no dn_22. The value itself was printed (−63.2 uA), and the same note follows that line with the previous pump. The bench writes ngspice's block-buffered output and its unbuffered notes into one file, and with the new netlist a buffer boundary falls inside that line. The same deck run under `stdbuf -oL` keeps the line whole. The model and loop benches now run ngspice line-buffered and read a value that a note follows (5ba84e5, af81395). On the merge of this pump with those benches (2167f5c, `signoff sim signoff/blequa.toml model --corner fast`) the least margin at fast is 53.7° against 55.1°, with a crossover of 1.75 to 4.15 MHz and a jitter estimate of 5.85 ps. The loop bench on the same merge, with the step at 4.0 us, locks 17.4, 38.4 and 12.4 ps off at typ, slow and fast, with model differences of 5.4, 6.6 and 3.0%.

11. Wider pMOS devices in all four transmission gates (6 um against 5 um). The lock deck's charge at zero delay moved by +0.4 to +0.75 fC at every corner and level, which would bring every offset within about 17 ps, but the pump bench's switching charge rose to 0.60 fC at typical and 0.44 fC at fast. The pump's own charge then cancels the PFD's wider dn pulse, which is a matter for the PFD, and the switching charge row would fail. Not kept.

12. More current in the follower for the slow corner's recovery after single-sided pulses. With an nMOS tail of 12 units instead of 8, and with 16 units and a 24-unit output stage, the dummy was 2.7 mV and 1.3 mV low 22 ns after the bench's last single-sided pulse at slow, 0.9 V and s = 22, against 3.0 mV. The ideal dummy leaves the slow switching charge above 0.3 fC in any case, so the extra 11 to 45 uA was not spent.

13. A low-pass on the follower's out input (rppd of 10 or 40 kOhm to a gate node with 0.3 or 0.6 pF to gnd), so that the dummy follows out's mean level rather than its ripple within a pulse. With 10 kOhm and 0.6 pF the lock deck's charge at fast 0.3 V fell from −1.22 to −0.98 fC, but the pulsed mismatch at typical (s = 8, 0.3 V) rose from 0.78% to 1.04%, and the other two gave 1.08% and 1.01%. An ideal dummy fed through a low-pass of 0.1, 1 and 3 ns gave −0.93, −0.99 and −0.71 fC against −0.83 fC without it, so the lock charge depends on where in out's ripple the dummy sits when the gates switch, and not on the follower's speed alone. Not kept.

14. A faster first stage for the follower, to bring its lag closer to the ideal dummy's. With 12-unit tails and 14-unit fold sinks the pump's step response (development run as in attempt 10, typical) gave 0.93 in the first period and a pole and zero of 17.9 and 15.9 ns, which is 2.6° of extra phase at 4.5 MHz against 3.1° for 55355ec and 2.3° for eaf49e5. The follower then overshot by 21% after a 20 mV step at fast 0.6 V, and by 44% with 1 pF of Miller capacitance, against 6%, and it drew about 33 uA more. A smaller dummy capacitance with less Miller capacitance does the same: 1.2 pF with 1 pF gave 2.3° (the extra phase of eaf49e5) and 1.8 pF with 1.3 pF gave 2.7°, but they overshot by 26% and 17% at fast 0.6 V, and the first read a pulsed mismatch of 0.90% at typical. Without the coupled sink gate the extra phase stayed at 3.1°. Not kept.
