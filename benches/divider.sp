feedback divider at 3.1 GHz and at the corner's top frequency, N = 16, 20, 31 and force2

* the ring's top frequency at this corner, picked by the corner's vcc
.param f_top = {vcc > 2.55 ? 5e9 : (vcc < 2.45 ? 3.5e9 : 4.2e9)}
.param fin = 3.1e9
.param period = {1 / fin}

* segments of three fb periods: N = 16 from power-up, then 20, then 31, then force2 with the N = 31 code
* the ac coupling of the cml to cmos converter needs about 50 ns after the supply ramp
.param t_n20 = {50n + 36 * period}
.param t_n31 = {t_n20 + 64 * period}
.param t_force2 = {t_n31 + 100 * period}
.param edge = 100p
.param ramp = 5n

.include $ROOT/circuits/divider.spice

* supplies ramp from zero as in the loop, and the divider has its own, so icc and idd are its own
vcc vcc 0 pwl(0 0 {ramp} {vcc})
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcc_aux vcc_aux 0 pwl(0 0 {ramp} {vcc})
vdd_aux vdd_aux 0 pwl(0 0 {ramp} {vdd})
vtop top 0 dc {f_top}

* stand-in bias: a diode-connected tail unit at 100 uA and vcas from a source
* the bias cell loaded by the divider buffer has no dc operating point at the fast corner, so it is not used here
ibias vcc_aux vbn dc 100u
xbias_unit vbn vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1
vcas vcas 0 pwl(0 0 {ramp} {vcc - 0.2})

* ring stage 1 outputs: emitter followers whose bases swing 300 mV
vring_mid ring_mid 0 pwl(0 0 {ramp} {vcc - 0.15})
vring_p ring_base_p ring_mid dc 0 sin(0 0.15 {fin} 0 0 0)
vring_n ring_base_n ring_mid dc 0 sin(0 0.15 {fin} 0 0 180)
xring_p vcc_aux ring_base_p ring_p 0 npn13G2 Nx=1
xring_n vcc_aux ring_base_n ring_n 0 npn13G2 Nx=1
xring_tail_p ring_p vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=3
xring_tail_n ring_n vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=3

* divider buffer as in the loop
xbuffer vcc_aux 0 vbn vcas ring_p ring_n inp inn divider_buffer

* modulus code and force2 through a driver resistance
vp0 p0_drive 0 dc 0 pwl(0 0 {t_n31} 0 {t_n31 + edge} {vdd})
vp1 p1_drive 0 dc 0 pwl(0 0 {t_n31} 0 {t_n31 + edge} {vdd})
vp2 p2_drive 0 dc 0 pwl(0 0 {t_n20} 0 {t_n20 + edge} {vdd})
vp3 p3_drive 0 dc 0 pwl(0 0 {t_n31} 0 {t_n31 + edge} {vdd})
vforce2 force2_drive 0 dc 0 pwl(0 0 {t_force2} 0 {t_force2 + edge} {vdd})
rp0 p0_drive p0 1k
rp1 p1_drive p1 1k
rp2 p2_drive p2 1k
rp3 p3_drive p3 1k
rforce2 force2_drive force2 1k

xdiv vcc vdd 0 vbn inp inn p0 p1 p2 p3 force2 fb f8 divider

* fb into a pfd flop clock, f8 into the counter's eight flop clocks
xpfd_clock pfd_clock fb vdd_aux 0 sg13g2_inv_1
xcount0 count0 f8 vdd_aux 0 sg13g2_inv_1
xcount1 count1 f8 vdd_aux 0 sg13g2_inv_1
xcount2 count2 f8 vdd_aux 0 sg13g2_inv_1
xcount3 count3 f8 vdd_aux 0 sg13g2_inv_1
xcount4 count4 f8 vdd_aux 0 sg13g2_inv_1
xcount5 count5 f8 vdd_aux 0 sg13g2_inv_1
xcount6 count6 f8 vdd_aux 0 sg13g2_inv_1
xcount7 count7 f8 vdd_aux 0 sg13g2_inv_1

.control
set num_threads=1
option method=trap
set failures = 0

set fin = 3.1e9
set suffix = ""
repeat 2
  alterparam fin = $fin
  reset
  let max_step = 1 / $fin / 50
  let t_stop = 50n + 256 / $fin
  tran $&max_step $&t_stop 0 $&max_step uic

  let period = 1 / $fin
  let t_n20 = 50n + 36 * period
  let t_n31 = t_n20 + 64 * period
  let t_force2 = t_n31 + 100 * period
  let mid = vecmax(v(vdd)) / 2
  let vin = v(inp) - v(inn)
  let vout2 = v(xdiv.out2p) - v(xdiv.out2n)
  let vout1 = v(xdiv.out1p) - v(xdiv.out1n)
  let vout0 = v(xdiv.out0p) - v(xdiv.out0n)

  * a failed measure keeps its old value, so every result starts as a marker
  set names = ( in_a in_b a16 b16 f16 a20 b20 f20 a31 b31 f31 a8 b8 )
  set names = ( $names o2r f8r o2f f8f o2r_8 f8r_8 o2f_8 f8f_8 f8_t o2_t o1_t o0_t in_t )
  foreach name $names
    let $name = -1
  end
  let icc = 1
  let idd = 1

  * input period over 50 cycles once the buffer has settled
  meas tran in_a when vin=0 rise=1 td=50n
  meas tran in_b when vin=0 rise=51 td=50n
  let period_in = (in_b - in_a) / 50

  * one fb period into each segment
  let td16 = 50n
  let td20 = t_n20 + 22 * period
  let td31 = t_n31 + 34 * period
  let td8 = t_force2 + 12 * period
  meas tran a16 when v(fb)=$&mid rise=1 td=$&td16
  meas tran b16 when v(fb)=$&mid rise=2 td=$&td16
  meas tran f16 when v(fb)=$&mid fall=1 td=$&a16
  meas tran a20 when v(fb)=$&mid rise=1 td=$&td20
  meas tran b20 when v(fb)=$&mid rise=2 td=$&td20
  meas tran f20 when v(fb)=$&mid fall=1 td=$&a20
  meas tran a31 when v(fb)=$&mid rise=1 td=$&td31
  meas tran b31 when v(fb)=$&mid rise=2 td=$&td31
  meas tran f31 when v(fb)=$&mid fall=1 td=$&a31
  meas tran a8 when v(f8)=$&mid rise=1 td=$&td8
  meas tran b8 when v(f8)=$&mid rise=5 td=$&td8

  * cml to cmos delay, both edges, at N = 31 and in force2
  meas tran o2r when vout2=0 rise=1 td=$&a31
  meas tran f8r when v(f8)=$&mid rise=1 td=$&o2r
  meas tran o2f when vout2=0 fall=1 td=$&a31
  meas tran f8f when v(f8)=$&mid fall=1 td=$&o2f
  meas tran o2r_8 when vout2=0 rise=1 td=$&a8
  meas tran f8r_8 when v(f8)=$&mid rise=1 td=$&o2r_8
  meas tran o2f_8 when vout2=0 fall=1 td=$&a8
  meas tran f8f_8 when v(f8)=$&mid fall=1 td=$&o2f_8

  * fb latency at N = 20, walking back through the chain to the input edge that launched it
  let fb_t = a20
  let from_f8 = fb_t - 1n
  meas tran f8_t when v(f8)=$&mid rise=last from=$&from_f8 to=$&fb_t
  let from_o2 = f8_t - 0.6n
  meas tran o2_t when vout2=0 rise=last from=$&from_o2 to=$&f8_t
  let from_o1 = o2_t - 0.3n
  meas tran o1_t when vout1=0 rise=last from=$&from_o1 to=$&o2_t
  let from_o0 = o1_t - 0.6 * period
  meas tran o0_t when vout0=0 rise=last from=$&from_o0 to=$&o1_t
  let from_in = o0_t - 0.95 * period
  meas tran in_t when vin=0 rise=last from=$&from_in to=$&o0_t

  * supply currents over the N = 31 window
  meas tran icc avg i(vcc) from=$&a31 to=$&b31
  meas tran idd avg i(vdd) from=$&a31 to=$&b31

  foreach name $names
    if $name < 0
      echo "error: measure $name failed at $fin Hz"
      set failures = 1
    end
  end
  if icc > 0 | idd > 0
    echo "error: a supply current measure failed at $fin Hz"
    set failures = 1
  end

  let ratio16 = (b16 - a16) / period_in
  let ratio20 = (b20 - a20) / period_in
  let ratio31 = (b31 - a31) / period_in
  let ratio8 = (b8 - a8) / (4 * period_in)
  let duty16 = 100 * (f16 - a16) / (b16 - a16)
  let duty20 = 100 * (f20 - a20) / (b20 - a20)
  let duty31 = 100 * (f31 - a31) / (b31 - a31)
  let c2c = 1e12 * max(max(f8r - o2r, f8f - o2f), max(f8r_8 - o2r_8, f8f_8 - o2f_8))
  let fb_delay = 1e12 * (fb_t - in_t)
  let icc_ma = -1000 * icc
  let idd_ma = -1000 * idd
  let fin_ghz = $fin / 1e9

  * largest vce of every npn13G2 in the cml cells over the run
  let vce = 0
  foreach index 0 1 2
    set cell = xdiv.xcell$index
    let vce = max(vce, vecmax(v(vcc) - v({$cell}.shiftp)))
    let vce = max(vce, vecmax(v(vcc) - v({$cell}.shiftn)))
    foreach latch next out modout swallow
      * the out and modout latches drive the cell's ports, named at the divider level
      set high = {$cell}.{$latch}
      strcmp other $latch out
      if $other = 0
        set high = xdiv.out$index
      end
      strcmp other $latch modout
      if $other = 0
        set high = xdiv.mod$index
      end
      let vce = max(vce, vecmax(v({$high}p) - v({$cell}.{$latch}_data)))
      let vce = max(vce, vecmax(v({$high}n) - v({$cell}.{$latch}_data)))
      let vce = max(vce, vecmax(v({$high}p) - v({$cell}.{$latch}_hold)))
      let vce = max(vce, vecmax(v({$high}n) - v({$cell}.{$latch}_hold)))
      let vce = max(vce, vecmax(v({$cell}.{$latch}_data) - v({$cell}.{$latch}_tail)))
      let vce = max(vce, vecmax(v({$cell}.{$latch}_hold) - v({$cell}.{$latch}_tail)))
    end
  end

  if $failures = 0
    echo "fin_ghz$suffix = $&fin_ghz"
    echo "div_ratio_n16$suffix = $&ratio16"
    echo "div_ratio_n20$suffix = $&ratio20"
    echo "div_ratio_n31$suffix = $&ratio31"
    echo "div_ratio_force2$suffix = $&ratio8"
    echo "fb_duty_n16_pct$suffix = $&duty16"
    echo "fb_duty_n20_pct$suffix = $&duty20"
    echo "fb_duty_n31_pct$suffix = $&duty31"
    echo "fb_delay_ps$suffix = $&fb_delay"
    echo "c2c_delay_ps$suffix = $&c2c"
    echo "icc_ma$suffix = $&icc_ma"
    echo "idd_ma$suffix = $&idd_ma"
    echo "vce_max_v = $&vce"
  end

  * the corner's top frequency, from a dummy source, for the second run
  let f_top = v(top)[0]
  set fin = $&f_top
  set suffix = "_top"
end
.endc
.end
