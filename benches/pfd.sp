Blequa phase-frequency detector: overlap, pulse widths, window and slip over fb offsets

.param vdd=1.2
.param period=10n
.param edge=30p
.param t0=3n

* fb offset of each group of three comparisons, positive when fb lags ref
.param offset0=0 offset1=100p offset2=-100p offset3=400p offset4=-400p
.param offset5=1000p offset6=-1000p offset7=2000p offset8=-2000p offset9=0

* single comparisons from comparison 30 on, then no fb edge at comparison 37
.param offset10=-1400p offset11=-3800p offset12=-5000p offset13=0
.param offset14=1400p offset15=3800p offset16=5000p

.csparam vdd={vdd} period={period} edge={edge} t0={t0}

* supplies
Vdut vdd_dut 0 {vdd}
Vbench vdd_bench 0 {vdd}

* ref through a kit inverter, and a second one standing in for the logic's clock tree
Vref ref_source 0 PULSE({vdd} 0 {t0} {edge} {edge} {period / 2 - edge} {period})
Xref ref ref_source vdd_bench 0 sg13g2_inv_1
Xclock clock ref_source vdd_bench 0 sg13g2_inv_1
Xclock_slip clock_slip ref_source vdd_bench 0 sg13g2_inv_1

* fb through a kit inverter
* Each source in the stack pulls fb_source low for three periods, so the offset steps once every
* three comparisons without a gap in the edge train. From comparison 30 each source gives one pulse.
* Two pulses less than half a period apart merge, so the offset never falls by more than 4 ns from
* one comparison to the next.
Vfb_dc fb_source fb_stack0 {vdd}
Vfb0 fb_stack0 fb_stack1 PULSE(0 {-vdd} {t0 + offset0} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb1 fb_stack1 fb_stack2 PULSE(0 {-vdd} {t0 + 3 * period + offset1} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb2 fb_stack2 fb_stack3 PULSE(0 {-vdd} {t0 + 6 * period + offset2} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb3 fb_stack3 fb_stack4 PULSE(0 {-vdd} {t0 + 9 * period + offset3} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb4 fb_stack4 fb_stack5 PULSE(0 {-vdd} {t0 + 12 * period + offset4} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb5 fb_stack5 fb_stack6 PULSE(0 {-vdd} {t0 + 15 * period + offset5} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb6 fb_stack6 fb_stack7 PULSE(0 {-vdd} {t0 + 18 * period + offset6} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb7 fb_stack7 fb_stack8 PULSE(0 {-vdd} {t0 + 21 * period + offset7} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb8 fb_stack8 fb_stack9 PULSE(0 {-vdd} {t0 + 24 * period + offset8} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb9 fb_stack9 fb_stack10 PULSE(0 {-vdd} {t0 + 27 * period + offset9} {edge} {edge} {period / 2 - edge} {period} 3)
Vfb10 fb_stack10 fb_stack11 PULSE(0 {-vdd} {t0 + 30 * period + offset10} {edge} {edge} {period / 2 - edge} {period} 1)
Vfb11 fb_stack11 fb_stack12 PULSE(0 {-vdd} {t0 + 31 * period + offset11} {edge} {edge} {period / 2 - edge} {period} 1)
Vfb12 fb_stack12 fb_stack13 PULSE(0 {-vdd} {t0 + 32 * period + offset12} {edge} {edge} {period / 2 - edge} {period} 1)
Vfb13 fb_stack13 fb_stack14 PULSE(0 {-vdd} {t0 + 33 * period + offset13} {edge} {edge} {period / 2 - edge} {period} 1)
Vfb14 fb_stack14 fb_stack15 PULSE(0 {-vdd} {t0 + 34 * period + offset14} {edge} {edge} {period / 2 - edge} {period} 1)
Vfb15 fb_stack15 fb_stack16 PULSE(0 {-vdd} {t0 + 35 * period + offset15} {edge} {edge} {period / 2 - edge} {period} 1)
Vfb16 fb_stack16 0 PULSE(0 {-vdd} {t0 + 36 * period + offset16} {edge} {edge} {period / 2 - edge} {period} 1)
Xfb fb fb_source vdd_bench 0 sg13g2_inv_1

Xdut vdd_dut 0 ref fb up dn window slip pfd

* the operating point does not converge at ss and -40 C without a start
.nodeset v(ref)=0 v(fb)=0 v(up)=0 v(dn)=0

* Gmin stepping failed after a failed first Newton solve, and source stepping took about 6 s for each
* of the nine operating points. Started at gmin stepping, it converges in under a second.
.option noopiter

* pump inputs
Xpump_up pump_up up vdd_bench 0 sg13g2_inv_1
Xpump_dn pump_dn dn vdd_bench 0 sg13g2_inv_1
Cwire_up up 0 4f
Cwire_dn dn 0 4f

* first logic flops on window and slip
Xsample sample sample_n clock window vdd_bench vdd_bench 0 sg13g2_dfrbp_1
Cwire_window window 0 5f
Xsample_slip sample_slip sample_slip_n clock_slip slip vdd_bench vdd_bench 0 sg13g2_dfrbp_1
Cwire_slip slip 0 5f

.control
set num_threads=1

* coarse threshold of each sign by bisection between 1.4 ns (slip low) and 3.8 ns (slip high)
* Each transient from the operating point holds one trial of each sign: fb lagging the ref edge at
* 1 ns, read at 10 ns, and fb leading the ref edge at 11 ns, read at 13.9 ns, both at the flop that
* captures slip at the end of reset. The fb pulses are 1.5 ns wide so that the two never overlap.
* Trials don't start from zero volts (uic): the delay chain then carries a start-up wave for some
* 4 ns at slow and the threshold read 66 ps low there. The main run's sources are restored by
* reset afterwards.
set lag_low = 1.4e-9
set lag_high = 3.8e-9
set lead_low = 1.4e-9
set lead_high = 3.8e-9
set trial_faults = 0
let pulse_width = 1.5n
repeat 8
  let lag = ($lag_low + $lag_high) / 2
  let lead = ($lead_low + $lead_high) / 2
  let fb_lag = 1n + lag
  let fb_lead = 11n - lead
  alter @vref[pulse] = [ $&vdd 0 1n $&edge $&edge $&pulse_width $&period ]
  alter @vfb0[pulse] = [ 0 -$&vdd $&fb_lag $&edge $&edge $&pulse_width $&period 1 ]
  alter @vfb1[pulse] = [ 0 -$&vdd $&fb_lead $&edge $&edge $&pulse_width $&period 1 ]
  tran 10p 14n 0 19.37p
  let held_lag = -1
  let held_lead = -1
  meas tran held_lag find v(xdut.slip_held) at=10n > /dev/null
  meas tran held_lead find v(xdut.slip_held) at=13.9n > /dev/null
  let garbled = abs(held_lag - vdd / 2) lt 0.3 * vdd or abs(held_lead - vdd / 2) lt 0.3 * vdd
  if held_lag eq -1 or held_lead eq -1 or garbled
    echo "Error: threshold trials at $&lag and $&lead read $&held_lag and $&held_lead"
    let faults = $trial_faults + 1
    set trial_faults = "$&faults"
  end
  if held_lag gt vdd / 2
    set lag_high = "$&lag"
  else
    set lag_low = "$&lag"
  end
  if held_lead gt vdd / 2
    set lead_high = "$&lead"
  else
    set lead_low = "$&lead"
  end
end
if $lag_low eq 1.4e-9 or $lag_high eq 3.8e-9 or $lead_low eq 1.4e-9 or $lead_high eq 3.8e-9
  echo "Error: slip threshold outside 1.4 to 3.8 ns"
  let faults = $trial_faults + 1
  set trial_faults = "$&faults"
end
let threshold = ($lag_low + $lag_high) / 2 * 1e9
set lag_threshold = "$&threshold"
let threshold = ($lead_low + $lead_high) / 2 * 1e9
set lead_threshold = "$&threshold"
reset

* The largest step is kept off the 10 ps grid of the sources. With 20 ps, quiet stretches landed
* one rounding error short of a fb corner and ngspice stopped with a timestep error at fast.
tran 10p 400n 0 19.37p

let half = vdd / 2
let missing = $trial_faults

* overlap and skew at zero offset, third comparison
let start = t0 + 2 * period - 3n
let up_rise = -1
let dn_rise = -1
let up_fall = -1
let dn_fall = -1
meas tran up_rise when v(up)=$&half rise=1 td=$&start > /dev/null
meas tran dn_rise when v(dn)=$&half rise=1 td=$&start > /dev/null
meas tran up_fall when v(up)=$&half fall=1 td=$&start > /dev/null
meas tran dn_fall when v(dn)=$&half fall=1 td=$&start > /dev/null
foreach name up_rise dn_rise up_fall dn_fall
  if $name eq -1
    echo "Error: measure $name failed at zero offset"
    let missing = missing + 1
  end
end
let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise)) / 2
let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall)) / 2
let overlap = (first_fall - last_rise) * 1e9
let skew = (up_rise - dn_rise) * 1e12

* pulse widths at +1000 ps (comparison 16) and -1000 ps (comparison 19)
let start_p = t0 + 16 * period - 3n
let start_m = t0 + 19 * period - 3n
let up_p = -1
let dn_p = -1
let up_m = -1
let dn_m = -1
meas tran up_p trig v(up) val=$&half rise=1 td=$&start_p targ v(up) val=$&half fall=1 td=$&start_p > /dev/null
meas tran dn_p trig v(dn) val=$&half rise=1 td=$&start_p targ v(dn) val=$&half fall=1 td=$&start_p > /dev/null
meas tran up_m trig v(up) val=$&half rise=1 td=$&start_m targ v(up) val=$&half fall=1 td=$&start_m > /dev/null
meas tran dn_m trig v(dn) val=$&half rise=1 td=$&start_m targ v(dn) val=$&half fall=1 td=$&start_m > /dev/null
foreach name up_p dn_p up_m dn_m
  if $name eq -1
    echo "Error: pulse width measure $name failed"
    let missing = missing + 1
  end
end

* window as the first logic flop samples it
* Group g holds comparisons 3g to 3g+2, and the flop reads comparison k at ref edge k+2, so the
* second and third comparisons of a group are read at edges 3g+3 and 3g+4.
set names = ( 0 p100 m100 p400 m400 p1000 m1000 p2000 m2000 )
set expected = ( 0 0 0 1 1 1 1 1 1 )
let errors = 0
let group = 0
foreach name $names
  let index = group + 1
  let first_read = t0 + (3 * group + 3.5) * period
  let second_read = t0 + (3 * group + 4.5) * period
  let value_a = -1
  let value_b = -1
  meas tran value_a find v(sample) at=$&first_read > /dev/null
  meas tran value_b find v(sample) at=$&second_read > /dev/null
  if value_a eq -1 or value_b eq -1
    echo "Error: window sample failed for offset $name"
    let missing = missing + 1
  end
  let garbled = abs(value_a - half) lt 0.3 * vdd or abs(value_b - half) lt 0.3 * vdd
  let bit_a = value_a gt half
  let bit_b = value_b gt half
  let window_$name = bit_b
  if garbled or bit_a ne $expected[$&index] or bit_b ne $expected[$&index]
    echo "window case $name read $&bit_a then $&bit_b, expected $expected[$&index]"
    let errors = errors + 1
  end
  let group = group + 1
end

* slip as the second logic flop samples it, comparison k read at ref edge k+2
* Groups are read at their second and third comparisons and single comparisons once. The zero
* offset after -5 ns fails if the sampling flop keeps the value of the comparison before.
set slip_names = ( 0 p1000 m1000 m1400 m3800 m5000 after_m5000 p1400 p3800 p5000 missing_fb )
set slip_first = ( 1 16 19 30 31 32 33 34 35 36 37 )
set slip_second = ( 2 17 20 30 31 32 33 34 35 36 37 )
set slip_expected = ( 0 0 0 0 1 1 0 0 1 1 1 )
let slip_errors = 0
let case = 1
foreach name $slip_names
  let first_read = t0 + ($slip_first[$&case] + 2.5) * period
  let second_read = t0 + ($slip_second[$&case] + 2.5) * period
  let value_a = -1
  let value_b = -1
  meas tran value_a find v(sample_slip) at=$&first_read > /dev/null
  meas tran value_b find v(sample_slip) at=$&second_read > /dev/null
  if value_a eq -1 or value_b eq -1
    echo "Error: slip sample failed for case $name"
    let missing = missing + 1
  end
  let garbled = abs(value_a - half) lt 0.3 * vdd or abs(value_b - half) lt 0.3 * vdd
  let bit_a = value_a gt half
  let bit_b = value_b gt half
  let slip_$name = bit_b
  if garbled or bit_a ne $slip_expected[$&case] or bit_b ne $slip_expected[$&case]
    echo "slip case $name read $&bit_a then $&bit_b, expected $slip_expected[$&case]"
    let slip_errors = slip_errors + 1
  end
  let case = case + 1
end

* window timing at its two steps: up at ref edge 10, down at ref edge 28
let before_10 = t0 + 10 * period - 2n
let before_28 = t0 + 28 * period - 2n
let after_9 = t0 + 9.5 * period
let after_27 = t0 + 27.5 * period
let ref_edge10 = -1
let ref_edge28 = -1
let window_up = -1
let window_down = -1
meas tran ref_edge10 when v(ref)=$&half rise=1 td=$&before_10 > /dev/null
meas tran ref_edge28 when v(ref)=$&half rise=1 td=$&before_28 > /dev/null
meas tran window_up when v(window)=$&half rise=1 td=$&after_9 > /dev/null
meas tran window_down when v(window)=$&half fall=1 td=$&after_27 > /dev/null
foreach name ref_edge10 ref_edge28 window_up window_down
  if $name eq -1
    echo "Error: window timing measure $name failed"
    let missing = missing + 1
  end
end
let rise_delay = (window_up - ref_edge10) * 1e9
let fall_delay = (window_down - ref_edge28) * 1e9
if rise_delay le 0 or rise_delay ge 2 or fall_delay le 0 or fall_delay ge 2
  echo "Error: window did not change within 2 ns after ref edges 10 and 28"
  let missing = missing + 1
end

if missing gt 0
  echo "Error: $&missing checks failed, no figures printed"
  quit 1
end

echo "overlap_ns = $&overlap"
echo "up_dn_skew_ps = $&skew"
let up_p = up_p * 1e9
let dn_p = dn_p * 1e9
let up_m = up_m * 1e9
let dn_m = dn_m * 1e9
echo "up_width_p1000_ns = $&up_p"
echo "dn_width_p1000_ns = $&dn_p"
echo "up_width_m1000_ns = $&up_m"
echo "dn_width_m1000_ns = $&dn_m"
foreach name $names
  let bit = window_$name
  echo "window_$name = $&bit"
end
echo "window_errors = $&errors"
echo "window_rise_ns = $&rise_delay"
echo "window_fall_ns = $&fall_delay"
foreach name $slip_names
  let bit = slip_$name
  echo "slip_$name = $&bit"
end
echo "slip_errors = $&slip_errors"
echo "slip_threshold_lag_ns = $lag_threshold"
echo "slip_threshold_lead_ns = $lead_threshold"
let threshold = ($lag_threshold + $lead_threshold) / 2
echo "slip_threshold_ns = $&threshold"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
