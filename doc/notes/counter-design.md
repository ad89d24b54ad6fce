# Calibration counter

The counter (circuits/counter.sch, subcircuit `counter`) is an 8-bit ripple down-counter with a sticky borrow, built of kit standard cells and simulated at transistor level. During band calibration it is preset to 4N and counts the f/8 clock of divider cell 3 while the gate from the logic is open. {borrow, q} is then the residue R = 4N − M as a 9-bit two's complement number.

## Design

The gate comes from the reference domain and is retimed by two dfrbp_1 flops on clk (`gate_meta`, `gate_sync`). Bit 0 is the only counting flop on clk. Its D input is `state0` xor `gate_sync`, so it toggles on every clk rising edge while `gate_sync` is high and holds otherwise. Bits 1 to 7 are toggle flops (D tied to their own Q_N), each clocked by the rising edge of the bit below, which is where a down-count borrows.

The flops do not hold q itself. Each holds q xor preset, and an xor2_1 per bit forms q0 to q6 from the flop and its preset bit. q7 is taken straight from its flop because preset bit 7 is always 0. Xor with a constant turns every toggle of a flop into a toggle of q, so the chain still counts q down, and the ripple clocks are the q outputs themselves. Load then only has to clear the flops to 0, which the RESET_B input of the kit flop does. A parallel load would need set and reset on every bit (sdfbbp_1) and a decoder per bit, about 100 devices more.

Borrow is a ninth dfrbp_1 with D tied to vdd and clocked by q7. Because the preset has bit 7 low, q7 rises only when the count wraps from 0 to 255, so borrow sets on the wrap and stays set until the next load. M never exceeds 4N + 256, so one wrap is the most that can occur.

Load is inverted by an inv_2 into `clear_n`, which drives RESET_B of all eleven flops. The clear is asynchronous. Its release is harmless at any point of the clk cycle, because the ripple clocks are static during load, bit 0 samples 0 xor 0, and the retiming flops simply sample gate. Gate may therefore rise on the same reference edge that ends load.

## Ports

| port | direction | function |
|---|---|---|
| vdd, gnd | supply | 1.2 V CMOS supply and ground |
| clk | in | f8 from the divider, up to 866 MHz (f/8 of code 0 at the fast corner's window top plus 5%), runs all the time |
| load | in | while high, q = {0, preset} and borrow = 0 (asynchronous clear) |
| gate | in | count window from the logic, reference domain |
| preset0 to preset6 | in | preset value, 4N in calibration |
| q0 to q7 | out | count, q0 is the LSB |
| borrow | out | set by the wrap from 0 to 255, cleared by load |

## Cells

| cell | count | MOS devices |
|---|---|---|
| sg13g2_dfrbp_1 | 11 | 374 |
| sg13g2_xor2_1 | 8 | 80 |
| sg13g2_inv_2 | 1 | 2 |
| total | 20 | 456 |

The schematic also carries twelve estimated wire loads (`Cwire_clk` 4 fF, `Cwire_clear` 6 fF, 2 fF on `gate_sync`, each q and borrow), taken from a floorplan guess of about 40 µm by 30 µm.

## Timing for the logic

| item | rule |
|---|---|
| load | high for at least one reference cycle (10 ns) with gate low |
| preset | steady from the fall of load until {borrow, q} has been read, and changed only while load is high |
| gate rise | may coincide with the fall of load. The first clk rising edge that finds gate high at the first retiming flop is the first edge counted |
| counting | the count equals the number of clk rising edges sampled with gate high, and each takes effect two clk periods later |
| gate fall | the outputs settle within two clk periods plus the ripple time after gate falls (8.6 ns at the slow corner, 5.3 ns at fast) |
| read | two reference cycles after gate falls |
| load on the read edge | allowed, because q and borrow hold their value for at least counter_clear_min_ns after load reaches the counter (0.27 ns at the fast corner) |

The clk is asynchronous to the reference during calibration, so an edge that lands within the setup window of the first retiming flop is counted or not at random. This is the usual ±1 quantization of a gated count and adds no bias. A preset that changes while load is low puts false edges on the ripple clocks and corrupts the count until the next load. blequa_logic drives preset[6:2] with N from its n output, and preset[1:0] is tied low. n changes only on a write of N, and that write restarts the calibration, so the next gate comes after a load that takes the new preset.

## Testbench

benches/counter.sp clocks the counter at f/8 of code 0's frequency at the window top of the corner plus 5%, the highest f8 that calibration can see (679 MHz at typ, 518 MHz at slow, 866 MHz at fast, picked from the corner's vcc as in the divider bench). clk comes from a sine through 1 kΩ and two inv_1 cells, which give it the edges of a kit cell. A pulse source would add four breakpoints a period, and ngspice restarts its step from a small value at each, which cost about 28 time points a period. load and gate come through buf_1 cells, the preset bits through 2 kΩ, and every output drives one buf_1 input. Each load and gate edge is placed half a clk period away from a clk edge, so every gate window holds exactly the intended number of edges. Load lasts the first whole number of clk periods above 10 ns. In the third case the gate opens on the edge that ends load, as the calibration logic does. The largest step is a twentieth of a period (counter-runtime.md).

q and borrow are read 20 ns after the gate closes. Every measure is checked, and a failed one prints an error in place of its figure.

| case | preset | edges | expected q | expected borrow |
|---|---|---|---|---|
| 1 | 64 | 79 | 241 | 1 |
| 2 | 124 | 156 | 224 | 1 |
| 3 | 80 | 79 | 1 | 0 |

| figure | meaning |
|---|---|
| counter_q_caseN, counter_borrow_caseN | value read in case N |
| counter_errors | cases with a wrong q or borrow |
| f8_mhz | clk rate of the run |
| idd_ua | average vdd current of the counter over the gate of case 2 |
| counter_ripple_ns | clk rising edge to borrow rising on the wrap of case 1, the longest ripple |
| counter_clear_min_ns, counter_clear_max_ns | load rising to the first and the last of borrow and q0 falling at the start of case 2 |

## Results

Schematic with wire loads, run with `signoff sim` at each corner.

| corner | f8 (MHz) | case 1 | case 2 | case 3 | errors | idd (µA) | ripple (ns) | clear (ns) | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| typ | 520 | 241, 1 | 224, 1 | 1, 0 | 0 | 76.9 | 2.95 | 0.37 to 0.51 | 11.5 min |
| slow | 440 | 241, 1 | 224, 1 | 1, 0 | 0 | 61.1 | 4.08 | 0.52 to 0.72 | 10.8 min |
| fast | 620 | 241, 1 | 224, 1 | 1, 0 | 0 | 100.7 | 2.12 | 0.27 to 0.38 | 10.3 min |

Shorter runs were made outside CI with cases of 5, 9 and 3 edges from presets 4, 6 and 8, which still wrap through every bit. They read every case correctly in each of the conditions below. The full cases have not been run at the crossings.

| condition | f8 (MHz) | ripple (ns) | clear (ns) |
|---|---|---|---|
| slow corner | 880 | 4.03 | 0.51 to 0.72 |
| slow corner | 1320 | 4.01 | 0.51 to 0.76 |
| ss, wcs, 1.14 V, −40 °C | 620 | 4.06 | 0.50 to 0.70 |
| ff, bcs, 1.14 V, 125 °C | 620 | 2.58 | 0.34 to 0.48 |

The bench takes 10 to 12 minutes of CPU a corner, well above the one minute that the plan allotted to it. Its cost is set by the number of PSP evaluations, as the note on the bench's run time explains.
