calibration logic in d_cosim against a scripted counter

* run from the project root after make logic
.param vdd=1.2
.csparam half={vdd/2}

* the schedule is written for a start-up count of 20 cycles. every event after the
* first, second and third start-up moves by late1, late2 and late3, so that it keeps
* its place against the counts; tests/test_logic_cosim.py sets the RTL's count here
.param startup_cycles=20
.param late1={10n * (startup_cycles - 20)}
.param late2={2 * late1}
.param late3={3 * late1}

.subckt pin in out
* source impedance and the input pin of a logic flop
rsource in out 1k
cpin out 0 2f
.ends

* reference
vref refsource 0 pulse(0 {vdd} 5n 20p 20p 4.98n 10n)
xref refsource clk pin

* the short high at start gives the verilated flops a reset edge, because
* they power up at zero and would otherwise wait for a clock edge
vreset resetsource 0 pwl(0 {vdd} 100p {vdd} 120p 0 32n 0 32.02n {vdd})
xreset resetsource rst_n pin

* ratio 20, then 16 from 2 us, which the logic takes as a write of N
vn4 n4source 0 {vdd}
vn3 n3source 0 0
vn2 n2source 0 pwl(0 {vdd} {2000n+late1} {vdd} {2000.02n+late1} 0)
vn1 n1source 0 0
vn0 n0source 0 0
xn4 n4source n4 pin
xn3 n3source n3 pin
xn2 n2source n2 pin
xn1 n1source n1 pin
xn0 n0source n0 pin

* start code 15, then 31 with the second ratio, then code 12 as a manual band,
* which the logic takes as a band write and keeps until the next restart
vstart4 start4source 0 pwl(0 0 {2000n+late1} 0 {2000.02n+late1} {vdd} {3300n+late2} {vdd} {3300.02n+late2} 0)
vstart3 start3source 0 {vdd}
vstart2 start2source 0 {vdd}
vstart1 start1source 0 pwl(0 {vdd} {3300n+late2} {vdd} {3300.02n+late2} 0)
vstart0 start0source 0 pwl(0 {vdd} {3300n+late2} {vdd} {3300.02n+late2} 0)
vmanual manualsource 0 pwl(0 0 {3300n+late2} 0 {3300.02n+late2} {vdd})
xmanual manualsource manual pin
xstart4 start4source start4 pin
xstart3 start3source start3 pin
xstart2 start2source start2 pin
xstart1 start1source start1 pin
xstart0 start0source start0 pin

* every comparison quiet, so lock follows 16 cycles after release, except two bursts
* of slips in lock: 15 on the edges from 3405 to 3545 ns and 16 from 3805 to 3955 ns.
* the window is high with every slip, as in a loop that slips
vslip slipsource 0 pwl(0 0 {3400n+late2} 0 {3400.02n+late2} {vdd} {3550n+late2} {vdd} {3550.02n+late2} 0
+ {3800n+late2} 0 {3800.02n+late2} {vdd} {3960n+late2} {vdd} {3960.02n+late2} 0)
xslip slipsource slip pin
xwindow slipsource window pin

* scripted counter, as the residue 4N - M that {borrow, q} holds: preset
* after each load, a partial count inside the gate, and the final count
* 15 ns after the gate closes, so a read one cycle early sees the partial one.
* the first count starts a start-up count after the write of N that follows reset
vresidue residue 0 pwl(0 165
+ {250n+late1} 165 {250.02n+late1} 80   {420n+late1} 80 {420.02n+late1} 50   {600n+late1} 50 {600.02n+late1} 20
+ {610n+late1} 20 {610.02n+late1} 80   {780n+late1} 80 {780.02n+late1} 45   {960n+late1} 45 {960.02n+late1} -6
+ {970n+late1} -6 {970.02n+late1} 80   {1140n+late1} 80 {1140.02n+late1} 50   {1320n+late1} 50 {1320.02n+late1} -2
+ {1330n+late1} -2 {1330.02n+late1} 80   {1500n+late1} 80 {1500.02n+late1} 40   {1680n+late1} 40 {1680.02n+late1} 3
+ {1690n+late1} 3 {1690.02n+late1} 80
+ {2220n+late2} 80 {2220.02n+late2} 64   {2400n+late2} 64 {2400.02n+late2} 20   {2570n+late2} 20 {2570.02n+late2} -3
+ {2580n+late2} -3 {2580.02n+late2} 64   {2850n+late2} 64 {2850.02n+late2} 10   {3030n+late2} 10 {3030.02n+late2} -2
+ {3040n+late2} -2 {3040.02n+late2} 64)
bword word 0 v = v(residue) + 256 * (v(residue) < 0)
bborrow borrowsource 0 v = {vdd} * (v(residue) < 0)
bq7 q7source 0 v = {vdd} * (floor(v(word) / 128) - 2 * floor(v(word) / 256))
bq6 q6source 0 v = {vdd} * (floor(v(word) / 64) - 2 * floor(v(word) / 128))
bq5 q5source 0 v = {vdd} * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
bq4 q4source 0 v = {vdd} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bq3 q3source 0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bq2 q2source 0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bq1 q1source 0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bq0 q0source 0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))
xborrow borrowsource borrow pin
xq7 q7source q7 pin
xq6 q6source q6 pin
xq5 q5source q5 pin
xq4 q4source q4 pin
xq3 q3source q3 pin
xq2 q2source q2 pin
xq1 q1source q1 pin
xq0 q0source q0 pin

* logic, inputs and outputs listed from the MSB of its vectors
ainputs [manual slip window borrow q7 q6 q5 q4 q3 q2 q1 q0 n4 n3 n2 n1 n0
+ start4 start3 start2 start1 start0 rst_n clk]
+ [dmanual dslip dwindow dborrow dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dn4 dn3 dn2 dn1 dn0
+ dstart4 dstart3 dstart2 dstart1 dstart0 drst_n dclk] adc
alogic [dmanual dslip dwindow dborrow dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dn4 dn3 dn2 dn1 dn0
+ dstart4 dstart3 dstart2 dstart1 dstart0 drst_n dclk]
+ [dband4 dband3 dband2 dband1 dband0 ds4 ds3 ds2 ds1 ds0 dp3 dp2 dp1 dp0
+ dforce2 dhold dedge dhigh dload dgate dlock dunreachable
+ dmoves4 dmoves3 dmoves2 dmoves1 dmoves0 dmeasured2 dmeasured1 dmeasured0 dbypass] logic
aoutputs [dband4 dband3 dband2 dband1 dband0 ds4 ds3 ds2 ds1 ds0 dp3 dp2 dp1 dp0
+ dforce2 dhold dedge dhigh dload dgate dlock dunreachable
+ dmoves4 dmoves3 dmoves2 dmoves1 dmoves0 dmeasured2 dmeasured1 dmeasured0 dbypass]
+ [band4 band3 band2 band1 band0 s4 s3 s2 s1 s0 p3 p2 p1 p0
+ force2 hold edge high load gate lock unreachable
+ moves4 moves3 moves2 moves1 moves0 measured2 measured1 measured0 bypass] dac

.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="build/logic/loop_logic.so" delay=200p)

* bus values for the measures
bband bandcode 0 v = (v(band0) > {vdd/2}) + 2 * (v(band1) > {vdd/2}) + 4 * (v(band2) > {vdd/2})
+ + 8 * (v(band3) > {vdd/2}) + 16 * (v(band4) > {vdd/2})
bscale scale 0 v = (v(s0) > {vdd/2}) + 2 * (v(s1) > {vdd/2}) + 4 * (v(s2) > {vdd/2})
+ + 8 * (v(s3) > {vdd/2}) + 16 * (v(s4) > {vdd/2})
bratio ratio 0 v = (v(p0) > {vdd/2}) + 2 * (v(p1) > {vdd/2}) + 4 * (v(p2) > {vdd/2}) + 8 * (v(p3) > {vdd/2})
bmoves moves 0 v = (v(moves0) > {vdd/2}) + 2 * (v(moves1) > {vdd/2}) + 4 * (v(moves2) > {vdd/2})
+ + 8 * (v(moves3) > {vdd/2}) + 16 * (v(moves4) > {vdd/2})
bmeasured measured 0 v = (v(measured0) > {vdd/2}) + 2 * (v(measured1) > {vdd/2}) + 4 * (v(measured2) > {vdd/2})

* measure times, moved with the schedule
.csparam case1_at={1.95u + late1}
.csparam edge_at={2.8u + late2}
.csparam case2_at={3.25u + late2}
.csparam burst_at={3.7u + late2}
.csparam manual_from={3.97u + late2}
.csparam case3_at={4.9u + late3}

.tran 50p {5u + late3} 0 200p

.control
set num_threads=1
run

* a failed measure keeps its old value, so every result starts negative
let hold_reset = -1
let gate_width = -1
let load_width = -1
let read_delay = -1
let release_time = -1
let band_code = -1
let moves_count = -1
let measured_count = -1
let scale_code = -1
let ratio_code = -1
let hold_level = -1
let force2_level = -1
let lock_level = -1
let unreachable_level = -1
let restart_time = -1
let edge_level = -1
let high_level = -1
let edge_band_code = -1
let edge_moves_count = -1
let edge_measured_count = -1
let edge_unreachable_level = -1
let edge_hold_level = -1
let burst_hold_level = -1
let burst_lock_level = -1
let slip_restart_time = -1
let manual_release_time = -1
let manual_band_code = -1
let manual_moves_count = -1
let manual_measured_count = -1
let manual_unreachable_level = -1
let manual_lock_level = -1
let manual_load_peak = -1
let bypass_reset = -1
let bypass_open_time = -1
let bypass_level = -1
let bypass_restart_time = -1
let bypass_reopen_time = -1
let bypass_slip_restart_time = -1
let bypass_slip_reopen_time = -1

* hold is high from the reset edge on, unless the library failed to load,
* which d_cosim reports without stopping the run
meas tran hold_reset find v(hold) at=3n

* case 1, ratio 20 from code 15
meas tran gate_width trig v(gate) val=$&half rise=1 targ v(gate) val=$&half fall=1
meas tran load_width trig v(load) val=$&half rise=1 targ v(load) val=$&half fall=1
meas tran read_delay trig v(gate) val=$&half fall=1 targ v(load) val=$&half rise=2
meas tran release_time when v(hold)=$&half fall=1
meas tran band_code find v(bandcode) at=$&case1_at
meas tran moves_count find v(moves) at=$&case1_at
meas tran measured_count find v(measured) at=$&case1_at
meas tran scale_code find v(scale) at=$&case1_at
meas tran ratio_code find v(ratio) at=$&case1_at
meas tran hold_level find v(hold) at=$&case1_at
meas tran force2_level find v(force2) at=$&case1_at
meas tran lock_level find v(lock) at=$&case1_at
meas tran unreachable_level find v(unreachable) at=$&case1_at

* case 2, the tie cells change to ratio 16 from code 31, residue negative at both counts.
* the first rise of hold is the reset edge
meas tran restart_time when v(hold)=$&half rise=2
meas tran edge_level find v(edge) at=$&edge_at
meas tran high_level find v(high) at=$&edge_at
meas tran edge_band_code find v(bandcode) at=$&case2_at
meas tran edge_moves_count find v(moves) at=$&case2_at
meas tran edge_measured_count find v(measured) at=$&case2_at
meas tran edge_unreachable_level find v(unreachable) at=$&case2_at
meas tran edge_hold_level find v(hold) at=$&case2_at

* case 3, 15 slips in lock keep it and the 16th of the second burst restarts it. the
* restart takes the manual band 12, which is released without a count
meas tran burst_hold_level find v(hold) at=$&burst_at
meas tran burst_lock_level find v(lock) at=$&burst_at
meas tran slip_restart_time when v(hold)=$&half rise=3
meas tran manual_release_time when v(hold)=$&half fall=3
meas tran manual_band_code find v(bandcode) at=$&case3_at
meas tran manual_moves_count find v(moves) at=$&case3_at
meas tran manual_measured_count find v(measured) at=$&case3_at
meas tran manual_unreachable_level find v(unreachable) at=$&case3_at
meas tran manual_lock_level find v(lock) at=$&case3_at
meas tran manual_load_peak max v(load) from=$&manual_from to=$&case3_at

* the bias filter's bypass, closed from the reset edge, which is its first rise, and on
* each restart, and opened a start-up count after each
meas tran bypass_reset find v(bypass) at=3n
meas tran bypass_open_time when v(bypass)=$&half fall=1
meas tran bypass_level find v(bypass) at=$&case1_at
meas tran bypass_restart_time when v(bypass)=$&half rise=2
meas tran bypass_reopen_time when v(bypass)=$&half fall=2
meas tran bypass_slip_restart_time when v(bypass)=$&half rise=3
meas tran bypass_slip_reopen_time when v(bypass)=$&half fall=3

let failed = (hold_reset lt 0) + (gate_width lt 0) + (load_width lt 0) + (read_delay lt 0)
let failed = failed + (release_time lt 0) + (band_code lt 0) + (moves_count lt 0)
let failed = failed + (measured_count lt 0) + (scale_code lt 0) + (ratio_code lt 0) + (hold_level lt 0)
let failed = failed + (force2_level lt 0) + (lock_level lt 0) + (unreachable_level lt 0)
let failed = failed + (restart_time lt 0) + (edge_level lt 0) + (high_level lt 0) + (edge_band_code lt 0)
let failed = failed + (edge_moves_count lt 0) + (edge_measured_count lt 0) + (edge_unreachable_level lt 0)
let failed = failed + (edge_hold_level lt 0) + (burst_hold_level lt 0) + (burst_lock_level lt 0)
let failed = failed + (slip_restart_time lt 0) + (manual_release_time lt 0) + (manual_band_code lt 0)
let failed = failed + (manual_moves_count lt 0) + (manual_measured_count lt 0)
let failed = failed + (manual_unreachable_level lt 0) + (manual_lock_level lt 0) + (manual_load_peak lt 0)
let failed = failed + (bypass_reset lt 0) + (bypass_open_time lt 0) + (bypass_level lt 0)
let failed = failed + (bypass_restart_time lt 0) + (bypass_reopen_time lt 0)
let failed = failed + (bypass_slip_restart_time lt 0) + (bypass_slip_reopen_time lt 0)
if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end
if hold_reset lt half
  echo "error: hold is low in reset, so the logic library did not load"
  quit 1
end

let gate_ns = gate_width * 1e9
let load_ns = load_width * 1e9
let read_ns = read_delay * 1e9
let release_ns = release_time * 1e9
let restart_ns = restart_time * 1e9
let hold_final = hold_level gt half
let force2_final = force2_level gt half
let lock_final = lock_level gt half
let unreachable_final = unreachable_level gt half
let edge_high = edge_level gt half
let edge_side_high = high_level gt half
let edge_unreachable = edge_unreachable_level gt half
let edge_hold_final = edge_hold_level gt half
let burst_hold = burst_hold_level gt half
let burst_lock = burst_lock_level gt half
let slip_restart_ns = slip_restart_time * 1e9
let manual_release_ns = manual_release_time * 1e9
let manual_unreachable = manual_unreachable_level gt half
let manual_lock = manual_lock_level gt half
let manual_load = manual_load_peak gt half
let bypass_reset_high = bypass_reset gt half
let bypass_open_ns = bypass_open_time * 1e9
let bypass_final = bypass_level gt half
let bypass_restart_ns = bypass_restart_time * 1e9
let bypass_reopen_ns = bypass_reopen_time * 1e9
let bypass_slip_restart_ns = bypass_slip_restart_time * 1e9
let bypass_slip_reopen_ns = bypass_slip_reopen_time * 1e9
echo "gate_ns = $&gate_ns"
echo "load_ns = $&load_ns"
echo "read_ns = $&read_ns"
echo "release_ns = $&release_ns"
echo "band_final = $&band_code"
echo "band_moves = $&moves_count"
echo "measurements = $&measured_count"
echo "s_final = $&scale_code"
echo "p_final = $&ratio_code"
echo "hold_final = $&hold_final"
echo "force2_final = $&force2_final"
echo "lock_final = $&lock_final"
echo "unreachable_final = $&unreachable_final"
echo "restart_ns = $&restart_ns"
echo "edge_high = $&edge_high"
echo "edge_side_high = $&edge_side_high"
echo "edge_band_final = $&edge_band_code"
echo "edge_band_moves = $&edge_moves_count"
echo "edge_measurements = $&edge_measured_count"
echo "edge_unreachable = $&edge_unreachable"
echo "edge_hold_final = $&edge_hold_final"
echo "burst_hold = $&burst_hold"
echo "burst_lock = $&burst_lock"
echo "slip_restart_ns = $&slip_restart_ns"
echo "manual_release_ns = $&manual_release_ns"
echo "manual_band_final = $&manual_band_code"
echo "manual_band_moves = $&manual_moves_count"
echo "manual_measurements = $&manual_measured_count"
echo "manual_unreachable = $&manual_unreachable"
echo "manual_lock = $&manual_lock"
echo "manual_load = $&manual_load"
echo "bypass_reset = $&bypass_reset_high"
echo "bypass_open_ns = $&bypass_open_ns"
echo "bypass_final = $&bypass_final"
echo "bypass_restart_ns = $&bypass_restart_ns"
echo "bypass_reopen_ns = $&bypass_reopen_ns"
echo "bypass_slip_restart_ns = $&bypass_slip_restart_ns"
echo "bypass_slip_reopen_ns = $&bypass_slip_reopen_ns"
quit 0
.endc
.end
