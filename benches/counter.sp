Blequa calibration counter: preset and edge-count cases on transistors

.param vdd=1.2

* f/8 of code 0 at the window top of the corner's ring, 5% up, picked by the corner's vcc
.param f_top={vcc > 2.55 ? 6.93e9 : (vcc < 2.45 ? 4.14e9 : 5.43e9)}
.param fclk={f_top / 8}
.param period={1/fclk}
.param edge=30p

* cases: preset and counted clk edges
.param initial1=64 count1=79
.param initial2=124 count2=156
.param initial3=80 count3=79
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* timeline
* clk rises once a period from t0. Every load and gate edge is placed half a period away from a
* clk edge, so the first retiming flop never samples near a transition and the gate window holds
* exactly count clk edges. The retimed window is the same edges two clk periods later.
.param t0=1n
.param hold={ceil(10n / period) * period}
.param start1={t0 + 0.5 * period}
.param open1={start1 + hold + period}
.param close1={open1 + count1 * period}
.param read1={close1 + 20n}
.param start2={close1 + ceil(22n / period) * period}
.param open2={start2 + hold + period}
.param close2={open2 + count2 * period}
.param read2={close2 + 20n}
.param start3={close2 + ceil(22n / period) * period}
.param open3={start3 + hold}
.param close3={open3 + count3 * period}
.param read3={close3 + 20n}
.param stop={read3 + 2n}

* the first counted edge comes two clk periods after the one that samples the gate
.param wrap1={open1 + (2.25 + initial1) * period}

.csparam fclk={fclk}
.csparam read1={read1} read2={read2} read3={read3}
.csparam open2={open2} close2={close2} start2={start2} wrap1={wrap1} period={period}
.csparam initial1={initial1} initial2={initial2} initial3={initial3}
.csparam count1={count1} count2={count2} count3={count3}

* supplies
Vdut vdd_dut 0 {vdd}
Vbench vdd_bench 0 {vdd}

* clk from a sine through two kit inverters, rising at t0 and once a period after
* a pulse source would cost four breakpoints a period, each restarting the time step from a small value
Vclk clk_drive 0 SIN({vdd / 2} {vdd / 2} {fclk} 0 0 {-360 * fclk * t0})
Rclk clk_drive clk_source 1k
Xclk_first clk_middle clk_source vdd_bench 0 sg13g2_inv_1
Xclk clk clk_middle vdd_bench 0 sg13g2_inv_1

* load and gate through kit buffers
* the third case opens the gate on the same edge that ends load
Vload load_source 0 PWL(0 {vdd} {start1 + hold} {vdd} {start1 + hold + edge} 0
+ {start2} 0 {start2 + edge} {vdd} {start2 + hold} {vdd} {start2 + hold + edge} 0
+ {start3} 0 {start3 + edge} {vdd} {start3 + hold} {vdd} {start3 + hold + edge} 0)
Vgate gate_source 0 PWL(0 0 {open1} 0 {open1 + edge} {vdd} {close1} {vdd} {close1 + edge} 0
+ {open2} 0 {open2 + edge} {vdd} {close2} {vdd} {close2 + edge} 0
+ {open3} 0 {open3 + edge} {vdd} {close3} {vdd} {close3 + edge} 0)
Xload load load_source vdd_bench 0 sg13g2_buf_1
Xgate gate gate_source vdd_bench 0 sg13g2_buf_1

* preset bits change while load is high, through a source resistance
.param change2={start2 + 2n} change3={start3 + 2n}
Vpreset0 preset_source0 0 PWL(0 {vdd * bit(initial1, 0)} {change2} {vdd * bit(initial1, 0)} {change2 + edge} {vdd * bit(initial2, 0)} {change3} {vdd * bit(initial2, 0)} {change3 + edge} {vdd * bit(initial3, 0)})
Vpreset1 preset_source1 0 PWL(0 {vdd * bit(initial1, 1)} {change2} {vdd * bit(initial1, 1)} {change2 + edge} {vdd * bit(initial2, 1)} {change3} {vdd * bit(initial2, 1)} {change3 + edge} {vdd * bit(initial3, 1)})
Vpreset2 preset_source2 0 PWL(0 {vdd * bit(initial1, 2)} {change2} {vdd * bit(initial1, 2)} {change2 + edge} {vdd * bit(initial2, 2)} {change3} {vdd * bit(initial2, 2)} {change3 + edge} {vdd * bit(initial3, 2)})
Vpreset3 preset_source3 0 PWL(0 {vdd * bit(initial1, 3)} {change2} {vdd * bit(initial1, 3)} {change2 + edge} {vdd * bit(initial2, 3)} {change3} {vdd * bit(initial2, 3)} {change3 + edge} {vdd * bit(initial3, 3)})
Vpreset4 preset_source4 0 PWL(0 {vdd * bit(initial1, 4)} {change2} {vdd * bit(initial1, 4)} {change2 + edge} {vdd * bit(initial2, 4)} {change3} {vdd * bit(initial2, 4)} {change3 + edge} {vdd * bit(initial3, 4)})
Vpreset5 preset_source5 0 PWL(0 {vdd * bit(initial1, 5)} {change2} {vdd * bit(initial1, 5)} {change2 + edge} {vdd * bit(initial2, 5)} {change3} {vdd * bit(initial2, 5)} {change3 + edge} {vdd * bit(initial3, 5)})
Vpreset6 preset_source6 0 PWL(0 {vdd * bit(initial1, 6)} {change2} {vdd * bit(initial1, 6)} {change2 + edge} {vdd * bit(initial2, 6)} {change3} {vdd * bit(initial2, 6)} {change3 + edge} {vdd * bit(initial3, 6)})
Rpreset0 preset_source0 preset0 2k
Rpreset1 preset_source1 preset1 2k
Rpreset2 preset_source2 preset2 2k
Rpreset3 preset_source3 preset3 2k
Rpreset4 preset_source4 preset4 2k
Rpreset5 preset_source5 preset5 2k
Rpreset6 preset_source6 preset6 2k

* device under test
Xdut vdd_dut 0 clk load gate preset0 preset1 preset2 preset3 preset4 preset5 preset6
+ q0 q1 q2 q3 q4 q5 q6 q7 borrow counter

* one logic input on every output
Xsense0 sense0 q0 vdd_bench 0 sg13g2_buf_1
Xsense1 sense1 q1 vdd_bench 0 sg13g2_buf_1
Xsense2 sense2 q2 vdd_bench 0 sg13g2_buf_1
Xsense3 sense3 q3 vdd_bench 0 sg13g2_buf_1
Xsense4 sense4 q4 vdd_bench 0 sg13g2_buf_1
Xsense5 sense5 q5 vdd_bench 0 sg13g2_buf_1
Xsense6 sense6 q6 vdd_bench 0 sg13g2_buf_1
Xsense7 sense7 q7 vdd_bench 0 sg13g2_buf_1
Xsense8 sense8 borrow vdd_bench 0 sg13g2_buf_1

* kit cells fail to converge with steps of a tenth of a period
.tran {period / 50} {stop} 0 {period / 20}

.control
set num_threads=1
run
let half = v(vdd_dut)[0] / 2
let errors = 0
let missing = 0

foreach number 1 2 3
  let readout = read$number
  let initial = initial$number
  let count = count$number
  let expected = initial - count + 256 * (count gt initial)
  let expected_borrow = count gt initial

  * read q and borrow at the logic's read time
  let value = 0
  let weight = 1
  foreach index 0 1 2 3 4 5 6 7
    let level = -100
    meas tran level find v(q$index) at=$&readout > /dev/null
    if level lt -50
      echo "error: q$index of case $number was not measured"
      let missing = missing + 1
    end
    let value = value + weight * (level gt half)
    let weight = weight * 2
  end
  let level = -100
  meas tran level find v(borrow) at=$&readout > /dev/null
  if level lt -50
    echo "error: borrow of case $number was not measured"
    let missing = missing + 1
  end
  let flag = level gt half

  if missing eq 0
    echo "counter_q_case$number = $&value"
    echo "counter_borrow_case$number = $&flag"
    if (value ne expected) or (flag ne expected_borrow)
      echo "case $number: expected q = $&expected and borrow = $&expected_borrow"
      let errors = errors + 1
    end
  end
end

* supply current over the longest count
let idd = 1
meas tran idd avg i(vdut) from=$&open2 to=$&close2 > /dev/null
if idd ge 0
  echo "error: supply current was not measured"
  let missing = missing + 1
end

* wrap ripple, from the clk edge that wraps case 1 to borrow
let ripple = -1
meas tran ripple trig v(clk) val=$&half rise=1 td=$&wrap1 targ v(borrow) val=$&half rise=1 td=$&wrap1 > /dev/null
if ripple lt 0
  echo "error: wrap ripple was not measured"
  let missing = missing + 1
end

* clear, from load to q0 and borrow at the start of case 2
let from = start2 - period
let clear_q = -1
let clear_borrow = -1
meas tran clear_q trig v(load) val=$&half rise=1 td=$&from targ v(q0) val=$&half fall=1 td=$&from > /dev/null
meas tran clear_borrow trig v(load) val=$&half rise=1 td=$&from targ v(borrow) val=$&half fall=1 td=$&from > /dev/null
if (clear_q lt 0) or (clear_borrow lt 0)
  echo "error: clear delay was not measured"
  let missing = missing + 1
end

if missing eq 0
  let f8 = fclk / 1e6
  let idd_ua = -idd * 1e6
  echo "f8_mhz = $&f8"
  echo "idd_ua = $&idd_ua"
  let ripple_ns = ripple * 1e9
  let clear_min_ns = clear_q * 1e9
  let clear_max_ns = clear_borrow * 1e9
  if clear_borrow lt clear_q
    let clear_min_ns = clear_borrow * 1e9
    let clear_max_ns = clear_q * 1e9
  end
  echo "counter_ripple_ns = $&ripple_ns"
  echo "counter_clear_min_ns = $&clear_min_ns"
  echo "counter_clear_max_ns = $&clear_max_ns"
  echo "counter_errors = $&errors"
end
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
