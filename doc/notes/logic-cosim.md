# Logic co-simulation

The logic runs inside ngspice as an XSPICE d_cosim instance. Verilator compiles the SystemVerilog into a shared library through ngspice's vlnggen script, and `make logic` builds it from logic/*.sv with the wrapper logic/loop_logic.sv as top into build/logic/loop_logic.so. vlnggen reorders separate ports, so the wrapper `loop_logic` has exactly one input vector and one output vector.

The wrapper has no register port. Its n, start band and manual inputs come from tie cells in a deck, and it turns them into register writes: N on every change of n, the first edge after reset included, and the band register, with manual as its bit 8, on every change of the start band or manual. A change of n therefore restarts the calibration as a write of N does, and the first calibration starts on the 22nd reference edge after reset release. A manual band is released without a count at the next restart.

## Build

The Makefile runs `ngspice vlnggen -- --top-module loop_logic SOURCES` inside build/logic/vlnggen. Verilator options must follow `--`, because ngspice otherwise takes them as its own. vlnggen names the library after the first argument ending in `.v`, so with `.sv` sources it writes a file called `.so`, which the Makefile copies to build/logic/loop_logic.so. ngspice exits with status 0 even when Verilator fails, so the Makefile checks that the library exists. A build takes about 20 s.

## Bit map

d_cosim assigns the nodes of its input and output lists to the vectors from the MSB down, so a deck lists them in the order of these tables.

| inputs bit | signal |
|---|---|
| 23 | manual |
| 22 | slip |
| 21 | window |
| 20 | borrow |
| 19 to 12 | q[7:0] |
| 11 to 7 | n[4:0] |
| 6 to 2 | start_band[4:0] |
| 1 | rst_n |
| 0 | clk |

| outputs bit | signal |
|---|---|
| 30 to 26 | band[4:0] |
| 25 to 21 | s[4:0] |
| 20 to 17 | p[3:0] |
| 16 | force2 |
| 15 | hold |
| 14 | edge_hold (the filter's edge) |
| 13 | edge_high (the filter's high) |
| 12 | load |
| 11 | gate |
| 10 | lock |
| 9 | unreachable |
| 8 to 4 | band_moves[4:0] |
| 3 to 1 | measurements[2:0] |
| 0 | bypass (the ring's bias filter bypassed) |

bypass was added last, at bit 0, so that every older output keeps its place in a deck's node list, which d_cosim fills from the top bit down.

Both vectors stay below 32 bits, because the shim that vlnggen compiles in addresses each bit with a shift of an int.

## Use in a deck

Every analog input enters through one adc_bridge with thresholds around vdd/2, and every output that an analog block uses leaves through a dac_bridge and a kit buffer, so the block sees real edges and a real driver.

```
.model logic_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.model logic_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model logic_cosim d_cosim(simulation="$ROOT/build/logic/loop_logic.so" delay=200p)

alogic_in [manual slip window borrow q7 q6 q5 q4 q3 q2 q1 q0 n4 n3 n2 n1 n0 start4 start3 start2 start1 start0 rst_n ref]
+ [logic_manual logic_slip logic_window logic_borrow logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0
+ logic_n4 logic_n3 logic_n2 logic_n1 logic_n0 logic_start4 logic_start3 logic_start2 logic_start1 logic_start0
+ logic_rst_n logic_clk] logic_adc
alogic [logic_manual logic_slip logic_window logic_borrow logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0
+ logic_n4 logic_n3 logic_n2 logic_n1 logic_n0 logic_start4 logic_start3 logic_start2 logic_start1 logic_start0
+ logic_rst_n logic_clk]
+ [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_s4 logic_s3 logic_s2 logic_s1 logic_s0
+ logic_p3 logic_p2 logic_p1 logic_p0 logic_force2 logic_hold logic_edge logic_high logic_load logic_gate
+ logic_lock logic_unreachable
+ logic_moves4 logic_moves3 logic_moves2 logic_moves1 logic_moves0
+ logic_measured2 logic_measured1 logic_measured0 logic_bypass] logic_cosim
alogic_out [logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 logic_s4 logic_s3 logic_s2 logic_s1 logic_s0
+ logic_p3 logic_p2 logic_p1 logic_p0 logic_force2 logic_hold logic_edge logic_high logic_load logic_gate logic_bypass]
+ [b4_bridge b3_bridge b2_bridge b1_bridge b0_bridge s4_bridge s3_bridge s2_bridge s1_bridge s0_bridge
+ p3_bridge p2_bridge p1_bridge p0_bridge force2_bridge hold_bridge edge_bridge high_bridge load_bridge gate_bridge
+ bypass_bridge] logic_dac
xbuffer_b4 b4 b4_bridge vdd 0 sg13g2_buf_1
* one kit buffer for each of the 21 bridged outputs, as for b4
```

ref is the reference after its kit inverters, n4 to n0 are the nets that also preset the counter, slip and window come from the PFD, and manual and start4 to start0 come from kit tie cells. Outputs that no analog block uses can stay digital nodes. A 600 ns run of the earlier 22-input form of this snippet, as benches/loop.py writes it (kit tie cells and buffers at typ, reset released at 50 ns), raised load at 265 ns, on the 22nd reference edge after reset release, as expected. With 22 inputs on the 24-bit library ngspice warns of mismatched XSPICE and co-simulator input counts, and the demo deck then never started a count.

The library path can be given in three ways.

| where the deck runs | path |
|---|---|
| a bench deck under signoff | `$ROOT/build/logic/loop_logic.so`, which signoff replaces with the project root before the run |
| a deck written by a script (benches/loop.py) | an absolute path from the project root, for example `ROOT / "build/logic/loop_logic.so"` |
| plain ngspice started in the project root | `build/logic/loop_logic.so`, which dlopen resolves against the working directory |

Plain ngspice does not expand `$ROOT`. The path keeps its case in `simulation`.

## Hazards

The verilated flops start at zero and an asynchronous reset acts only on an edge. If rst_n is low from t = 0, hold and force2 stay low until the first reference edge. rst_n must therefore start high and fall after t = 0 (the demo holds it high for 100 ps), and it must stay low over at least one reference edge.

When the library cannot be loaded, d_cosim prints an error and the run goes on with every output low. A deck must check that hold is high shortly after the reset edge and fail otherwise.

The shim keeps its output history in static storage, so a deck can hold only one instance of a given library. It has not been tried across `reset` and a second `tran` in one session.

adc_bridge adds up to one time step of jitter to an input edge. The logic acts only on reference edges, and a value between the thresholds is ignored by the two-state model, so the previous value stands.

## Demo deck

benches/logic_cosim.sp runs the library in plain ngspice from the project root, after `make logic`, and tests/test_logic_cosim.py checks its figures. A 100 MHz reference and a reset enter through 1 kΩ and a 2 fF pin estimate. Window and slip share one source, low except for two bursts of slips after 3.3 µs. A scripted counter replaces the transistor counter. It is a piecewise-linear residue that is turned into q and borrow, with the preset after each load, a partial count inside the gate and the final count 15 ns after the gate closes.

The first case runs N = 20 from code 15 with residues 20, −6, −2 and 3. The fold moves to code 9, then code 10 inside the bracket of codes 9 and 15, then code 11, and code 10 is kept against code 11. At 2 µs the tie cells change to N = 16 and code 31, which restarts the calibration. Residues −3 and −2 at code 31 make the edge count towards 0.9 V and set unreachable. In lock, at 3.3 µs, the tie cells change to code 12 with manual set, a band write that restarts nothing. Then 15 slips on the edges from 3405 to 3545 ns leave lock set, and 16 more from 3805 to 3955 ns restart the calibration on the next edge. The restart takes code 12 as a manual band and releases it 21 edges later without a count, and lock follows.

| figure | value | expected |
|---|---|---|
| gate_ns | 320 | 32 cycles |
| load_ns | 19.994 | 2 cycles |
| read_ns | 20 | read and the next load 2 cycles after the gate |
| release_ns | 1695.25 | the 167th edge after reset release (1695 ns), plus the bridge and logic delays |
| band_final | 10 | 10 |
| band_moves | 4 | 4 |
| measurements | 4 | 4 |
| s_final | 21 | s(10) |
| p_final | 4 | N − 16 |
| hold_final, force2_final | 0 | 0 |
| lock_final | 1 | 16 quiet comparisons after release |
| unreachable_final | 0 | 0 |
| restart_ns | 2015.25 | the write at 2005 ns, the restart one edge later |
| edge_high | 1 | edge hold during the edge count |
| edge_side_high | 1 | the 0.9 V edge at code 31, the gain falling with vctrl |
| edge_band_final | 31 | 31 |
| edge_band_moves | 0 | 0 |
| edge_measurements | 2 | 2 |
| edge_unreachable | 1 | 1 |
| edge_hold_final | 0 | released |
| burst_hold, burst_lock | 0, 1 | 15 slips keep lock |
| slip_restart_ns | 3965.25 | one edge after the 16th slip, plus the bridge and logic delays |
| manual_release_ns | 4175.25 | 21 edges after the restart |
| manual_band_final | 12 | 12 |
| manual_band_moves, manual_measurements | 0 | 0 |
| manual_load | 0 | no load after the restart |
| manual_unreachable | 0 | cleared by the manual start |
| manual_lock | 1 | 16 quiet comparisons after release |

These are the figures of commit 09a00c0. The deck runs in about 1.3 s. A second test points the deck at a missing library and checks that it exits non-zero without printing a figure.
