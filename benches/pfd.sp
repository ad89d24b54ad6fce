Blequa phase-frequency detector: overlap, pulse widths and window over fb offsets

.param vdd=1.2
.param period=10n
.param edge=30p
.param t0=3n

* fb offset of each group of three comparisons, positive when fb lags ref
.param offset0=0 offset1=100p offset2=-100p offset3=400p offset4=-400p
.param offset5=1000p offset6=-1000p offset7=2000p offset8=-2000p offset9=0

.csparam vdd={vdd} period={period} t0={t0}

* supplies
Vdut vdd_dut 0 {vdd}
Vbench vdd_bench 0 {vdd}

* ref through a kit inverter, and a second one standing in for the logic's clock tree
Vref ref_source 0 PULSE({vdd} 0 {t0} {edge} {edge} {period / 2 - edge} {period})
Xref ref ref_source vdd_bench 0 sg13g2_inv_1
Xclock clock ref_source vdd_bench 0 sg13g2_inv_1

* fb through a kit inverter
* Each source in the stack pulls fb_source low for three periods, so the offset steps once every
* three comparisons without a gap in the edge train.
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
Vfb9 fb_stack9 0 PULSE(0 {-vdd} {t0 + 27 * period + offset9} {edge} {edge} {period / 2 - edge} {period} 3)
Xfb fb fb_source vdd_bench 0 sg13g2_inv_1

Xdut vdd_dut 0 ref fb up dn window pfd

* the operating point does not converge at ss and -40 C without a start
.nodeset v(ref)=0 v(fb)=0 v(up)=0 v(dn)=0

* pump inputs
Xpump_up pump_up up vdd_bench 0 sg13g2_inv_1
Xpump_dn pump_dn dn vdd_bench 0 sg13g2_inv_1
Cwire_up up 0 4f
Cwire_dn dn 0 4f

* first logic flop on window
Xsample sample sample_n clock window vdd_bench vdd_bench 0 sg13g2_dfrbp_1
Cwire_window window 0 5f

.control
set num_threads=1

* The largest step is kept off the 10 ps grid of the sources. With 20 ps, quiet stretches landed
* one rounding error short of a fb corner and ngspice stopped with a timestep error at fast.
tran 10p 290n 0 19.37p

let half = vdd / 2
let missing = 0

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
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
