Blequa charge pump into the loop filter: current, mismatch, leakage and hold settling

* out is held at each level by a 1 nF bench capacitor behind a 0 V ammeter, with the filter and
* the ring's varactor load still on it. A 6 ns pulse moves it by well under 1 mV, so every
* reading is the pump's own current at that level. For the hold runs the capacitor shrinks to
* 1 fF and out starts from .ic.

.param edge=30p

* the charges read here are fractions of a femtocoulomb, and the default charge tolerance of 10 fC lets the
* time step pass over them: at s 8 and 0.6 V the switching charge read -1.54 fC with the 50 ps step,
* -0.49 with 25 ps, -0.28 with 12 ps, -0.26 with 6 ps, and -0.25 with this tolerance and 50 ps (pump-bench.md)
.option chgtol=1e-17
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* run settings, changed by the control block
.param scode=8 vstart=0.6 cbig=1n pattern=1 settle=0 edgelevel=0 highlevel=0
.param active={vdd * (1 - pattern)}
.param idle={vdd * (1 - settle)}

* supplies
Vdut vdd_dut 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vbias_vdd vdd_bias 0 {vdd}
Vbias_vcc vcc_bias 0 {vcc}

* bias cell sinking the pump reference through an ammeter, vbn and vcas unloaded
Ven en_source 0 0
Xen en en_source vdd_bench 0 sg13g2_inv_1
Xbias vcc_bias vdd_bias 0 en vbn vcas ipump_bias vbt ihold bias
Vipump ipump ipump_bias 0

* up and dn through kit inverters, in reference cycles of 10 ns
* 0-35 ns hold high: up leads by 6 ns, then dn leads; 35-55 ns both off; 60 ns up leads, 70 ns dn
* leads; then in lock: 80-101 ns with a 0.8 ns overlap and 110-122 ns with 1.6 ns
Vup up_source 0 PWL(0 {vdd} 10n {vdd} {10n + edge} {active} 16.8n {active} {16.8n + edge} {vdd}
+ 26n {vdd} {26n + edge} {active} 26.8n {active} {26.8n + edge} {vdd}
+ 60n {vdd} {60n + edge} {active} 66.8n {active} {66.8n + edge} {vdd}
+ 76n {vdd} {76n + edge} {active} 76.8n {active} {76.8n + edge} {vdd}
+ 80n {vdd} {80n + edge} {active} 80.8n {active} {80.8n + edge} {vdd}
+ 90n {vdd} {90n + edge} {active} 90.8n {active} {90.8n + edge} {vdd}
+ 100n {vdd} {100n + edge} {active} 100.8n {active} {100.8n + edge} {vdd}
+ 110n {vdd} {110n + edge} {active} 111.6n {active} {111.6n + edge} {vdd}
+ 120n {vdd} {120n + edge} {active} 121.6n {active} {121.6n + edge} {vdd})
Vdn dn_source 0 PWL(0 {vdd} 16n {vdd} {16n + edge} {active} 16.8n {active} {16.8n + edge} {vdd}
+ 20n {vdd} {20n + edge} {active} 26.8n {active} {26.8n + edge} {vdd}
+ 66n {vdd} {66n + edge} {active} 66.8n {active} {66.8n + edge} {vdd}
+ 70n {vdd} {70n + edge} {active} 76.8n {active} {76.8n + edge} {vdd}
+ 80n {vdd} {80n + edge} {active} 80.8n {active} {80.8n + edge} {vdd}
+ 90n {vdd} {90n + edge} {active} 90.8n {active} {90.8n + edge} {vdd}
+ 100n {vdd} {100n + edge} {active} 100.8n {active} {100.8n + edge} {vdd}
+ 110n {vdd} {110n + edge} {active} 111.6n {active} {111.6n + edge} {vdd}
+ 120n {vdd} {120n + edge} {active} 121.6n {active} {121.6n + edge} {vdd})
Xup up up_source vdd_bench 0 sg13g2_inv_1
Xdn dn dn_source vdd_bench 0 sg13g2_inv_1

* hold: the pump's until 35 ns, both for the whole settling run
Vhold_pump hold_pump_source 0 PWL(0 0 35n 0 {35n + edge} {idle})
Vhold_filter hold_filter_source 0 {idle}
Xhold_pump hold_pump hold_pump_source vdd_bench 0 sg13g2_inv_1
Xhold_filter hold_filter hold_filter_source vdd_bench 0 sg13g2_inv_1
Vedge edge_source 0 {vdd * edgelevel}
Vhigh high_source 0 {vdd * highlevel}
Xedge edge edge_source vdd_bench 0 sg13g2_buf_1
Xhigh high high_source vdd_bench 0 sg13g2_buf_1

* pump scale
Vs0 s_source0 0 {vdd * bit(scode, 0)}
Vs1 s_source1 0 {vdd * bit(scode, 1)}
Vs2 s_source2 0 {vdd * bit(scode, 2)}
Vs3 s_source3 0 {vdd * bit(scode, 3)}
Vs4 s_source4 0 {vdd * bit(scode, 4)}
Xs0 s0 s_source0 vdd_bench 0 sg13g2_buf_1
Xs1 s1 s_source1 vdd_bench 0 sg13g2_buf_1
Xs2 s2 s_source2 vdd_bench 0 sg13g2_buf_1
Xs3 s3 s_source3 vdd_bench 0 sg13g2_buf_1
Xs4 s4 s_source4 vdd_bench 0 sg13g2_buf_1

* device under test and its loads
Xpump vdd_dut 0 ipump up dn s0 s1 s2 s3 s4 hold_pump out pump
Xfilter vdd_dut 0 ihold hold_filter edge high out loop_filter
XCvar_ring out 0 cap_cmim w=24.5e-6 l=24.5e-6 m=1

* level holder, damped so that the ammeter branch is not stiff
Vsense out sense 0
Rbig sense big 10
Cbig big 0 {cbig}
.ic v(out)={vstart} v(big)={vstart} v(xfilter.zero)={vstart}

.control
set num_threads=1
let missing = 0
set error_max = 0
set mismatch_max = 0
set leak_off_max = 0
set leak_hold_max = 0
set lock_max = 0
set switch_max = 0

* current runs
foreach code 8 12 22
  foreach level 0.3 0.6 0.9
    alterparam scode = $code
    alterparam vstart = $level
    alterparam cbig = 1n
    alterparam pattern = 1
    alterparam settle = 0
    reset
    tran 50p 130n

    * an aborted run leaves short vectors, and avg over a window past their end reads 0
    let tend = time[length(time) - 1]
    if tend lt 129.9n
      echo "error: the run at s $code, out $level V stopped at $&tend s"
      let missing = missing + 1
    end

    let up = -1e9
    let dn = -1e9
    let off_a = -1e9
    let off_b = -1e9
    let lock = -1e9
    let lock_long = -1e9
    let hold_up = -1e9
    let hold_dn = -1e9
    let vbias = -1e9
    let iref = -1e9
    let idd = 1
    meas tran up avg i(vsense) from=62n to=65.5n
    meas tran dn avg i(vsense) from=72n to=75.5n
    meas tran off_a avg i(vsense) from=40n to=47n
    meas tran off_b avg i(vsense) from=47n to=54n
    meas tran lock integ i(vsense) from=99n to=109n
    meas tran lock_long integ i(vsense) from=119n to=129n
    meas tran hold_up avg i(vsense) from=12n to=15.5n
    meas tran hold_dn avg i(vsense) from=22n to=25.5n
    meas tran vbias avg v(ipump) from=40n to=54n
    meas tran iref avg i(vipump) from=40n to=54n
    meas tran idd avg i(vdut) from=40n to=54n
    if (up lt -1e8) or (dn lt -1e8) or (off_a lt -1e8) or (off_b lt -1e8) or (lock lt -1e8) or (lock_long lt -1e8)
      echo "error: a current measure failed at s $code, out $level V"
      let missing = missing + 1
    end
    if (hold_up lt -1e8) or (hold_dn lt -1e8) or (vbias lt -1e8) or (iref lt 1e-6) or (idd gt 0)
      echo "error: a hold or bias measure failed at s $code, out $level V"
      let missing = missing + 1
    end

    * dn is the current drawn out of out, and the unit follows the bias reference
    let dn = -dn
    let unit = $code * iref / 4
    let error = 100 * max(abs(up / unit - 1), abs(dn / unit - 1))
    let mismatch = 200 * abs(up - dn) / (up + dn)
    let leak_off = 1e9 * max(abs(off_a), abs(off_b))
    let leak_hold = 1e9 * max(abs(hold_up), abs(hold_dn))
    let lock_fc = 1e15 * abs(lock)

    * charge of a cycle is Q(overlap) = Qswitch + (up - dn) overlap, so two overlaps give Qswitch
    let switch_fc = 1e15 * abs(2 * lock - lock_long)
    let switch_signed = 1e15 * (2 * lock - lock_long)
    let mismatch_charge = 1e15 * (lock_long - lock)
    let up_ua = up * 1e6
    let dn_ua = dn * 1e6
    echo "run at s $code, out $level V: up $&up_ua uA, dn $&dn_ua uA, ipump $&vbias V, switching charge $&switch_signed fC, 0.8 ns of overlap $&mismatch_charge fC"

    let previous = $error_max
    if error gt previous
      set error_max = "$&error"
    end
    let previous = $mismatch_max
    if mismatch gt previous
      set mismatch_max = "$&mismatch"
    end
    let previous = $leak_off_max
    if leak_off gt previous
      set leak_off_max = "$&leak_off"
    end
    let previous = $leak_hold_max
    if leak_hold gt previous
      set leak_hold_max = "$&leak_hold"
    end
    let previous = $lock_max
    if lock_fc gt previous
      set lock_max = "$&lock_fc"
    end
    let previous = $switch_max
    if switch_fc gt previous
      set switch_max = "$&switch_fc"
    end
    if $level = 0.6
      set up_s$code = "$&up_ua"
      set dn_s$code = "$&dn_ua"
      set ipump_v = "$&vbias"
      let iref_ua = iref * 1e6
      set iref_ua = "$&iref_ua"
      let idd_ua = -idd * 1e6
      set idd_s$code = "$&idd_ua"
    end
    destroy all
  end
end

* hold settling from both rails at each hold level: 0.6 V, then the window edges 0.9 V and 0.3 V
set settle_max = 0
foreach mode 0 1 2
  foreach start 0 1.2
    alterparam vstart = $start
    alterparam cbig = 1f
    alterparam pattern = 0
    alterparam settle = 1
    let edge_on = $mode gt 0
    let high_on = $mode eq 1
    alterparam edgelevel = $&edge_on
    alterparam highlevel = $&high_on
    reset
    * the hold settles over tens of nanoseconds, so the step may grow to 1 ns (same settling time to 0.01 ns at typ)
    tran 100p 300n 0 1n

    let tend = time[length(time) - 1]
    if tend lt 299.9n
      echo "error: the settling run from $start V at level $mode stopped at $&tend s"
      let missing = missing + 1
    end

    let level = -1e9
    meas tran level avg v(out) from=260n to=300n
    if level lt -1e8
      echo "error: the hold level $mode was not measured from $start V"
      let missing = missing + 1
    else
      let sign = 2 * ($start gt level) - 1
      let band = level + sign * 0.01
      let t_out = -1e9
      let t_zero = -1e9
      meas tran t_out when v(out)=$&band cross=last
      meas tran t_zero when v(xfilter.zero)=$&band cross=last
      if (t_out lt -1e8) or (t_zero lt -1e8)
        echo "error: hold settling was not measured from $start V at level $mode"
        let missing = missing + 1
      else
        let settle_ns = 1e9 * max(t_out, t_zero)
        echo "hold level $mode from $start V: $&level V, settled in $&settle_ns ns"
        let previous = $settle_max
        if settle_ns gt previous
          set settle_max = "$&settle_ns"
        end
        set vhold$mode = "$&level"
      end
    end
    destroy all
  end
end

if missing gt 0
  echo "error: $&missing checks failed, no figures printed"
  quit 1
end
echo "icp_up_s8_ua = $up_s8"
echo "icp_dn_s8_ua = $dn_s8"
echo "icp_up_s12_ua = $up_s12"
echo "icp_dn_s12_ua = $dn_s12"
echo "icp_up_s22_ua = $up_s22"
echo "icp_dn_s22_ua = $dn_s22"
echo "icp_error_max_pct = $error_max"
echo "icp_mismatch_max_pct = $mismatch_max"
echo "leak_off_max_na = $leak_off_max"
echo "leak_hold_max_na = $leak_hold_max"
echo "lock_charge_max_fc = $lock_max"
echo "switch_charge_max_fc = $switch_max"
echo "ipump_v = $ipump_v"
echo "iref_ua = $iref_ua"
echo "idd_s22_ua = $idd_s22"
echo "hold_settle_ns = $settle_max"
echo "hold_mid_v = $vhold0"
echo "hold_high_v = $vhold1"
echo "hold_low_v = $vhold2"
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
