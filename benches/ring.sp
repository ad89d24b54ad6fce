ring oscillator bands, control gain, vctrl capacitance, device voltages and hold over temperature

* bias cell with its enable and pump node
xbias vcc vdd 0 en vbn vcas ipump vbt ihold bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ren vdd en 1k
vpump ipump 0 0.5

* band code through kit inverters
vcode0 a0 0 dc {vdd}
vcode1 a1 0 dc {vdd}
vcode2 a2 0 dc {vdd}
vcode3 a3 0 dc {vdd}
vcode4 a4 0 dc {vdd}
xinv0 b0 a0 vdd 0 sg13g2_inv_1
xinv1 b1 a1 vdd 0 sg13g2_inv_1
xinv2 b2 a2 vdd 0 sg13g2_inv_1
xinv3 b3 a3 vdd 0 sg13g2_inv_1
xinv4 b4 a4 vdd 0 sg13g2_inv_1

* control voltage stepped within one transient
* The loop filter holds vctrl, so a source stands for it. Lengths are in units of
* the period at 0.3 V: a first segment that carries the start-up, then for every
* later level a ramp and a flat part.
.param unit=200p first=3.4 ramp=0.25 flat=2.5 va=0.3 vb=0.4 vc=0.6 vd=0.8 ve=0.9
vctrl vctrl 0 pwl(0 {va} {first*unit} {va}
+ {(first+ramp)*unit} {vb} {(first+ramp+flat)*unit} {vb}
+ {(first+2*ramp+flat)*unit} {vc} {(first+2*ramp+2*flat)*unit} {vc}
+ {(first+3*ramp+2*flat)*unit} {vd} {(first+3*ramp+3*flat)*unit} {vd}
+ {(first+4*ramp+3*flat)*unit} {ve})

vring vcc vcc_ring 0
xring vcc_ring vdd 0 vbt vcas vctrl vdd b0 b1 b2 b3 b4 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring

* one buffer on every phase, as in the loop
xbufi vcc 0 vbn vcas ph0p ph0n ip in phase_buffer
xbufd vcc 0 vbn vcas ph1p ph1n dp dn divider_buffer
xbufq vcc 0 vbn vcas ph2p ph2n qp qn phase_buffer
xbufx vcc 0 vbn vcas ph3p ph3n xp xn divider_buffer

* buffer loads
* I and Q drive 20 fF a side, the other two the size of the divider's clock input.
xcip ip 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcin in 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcqp qp 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcqn qn 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcdp dp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcdn dn 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcxp xp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcxn xn 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1

* start from the operating point with a kick into one collector
* Forced initial voltages leave the coupling cap_cmim of the slices charged to
* the wrong level when vcc or the temperature differs from the nominal one, and the
* slice channels then take nanoseconds to return. The kick is 6 fC at code 0 and
* grows with the collector capacitance, so that every code is full after two cycles.
.option noopiter
.param kick=0.2m
ikick 0 xring.c0p pwl(0 0 10p {kick} 30p {kick} 40p 0)

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* vdd and the corner's temperature and vcc as numbers
* Constants live in the const plot, which destroy all keeps.
op
let vddop = v(vdd)
let vccop = v(vcc)
set vddval = $&vddop
set vccval = $&vccop
destroy all
setplot const
let vddnom = $vddval
let vccnom = $vccval

* period at 0.3 V of the first code, and its segment unit widened for the slow corner
* Every later code takes both from the period measured in the code before.
let period = 210p
let unit = 260p
let alpha = 9

* segment lengths in units, for the source and the stop time alike
let first = 3.4
let ramp = 0.25
let flat = 2.5
alterparam first = $&first
alterparam ramp = $&ramp
alterparam flat = $&flat

* bands, one transient a code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $code
  let bit0 = vddnom*(1-(code-2*floor(code/2)))
  let bit1 = vddnom*(1-(floor(code/2)-2*floor(code/4)))
  let bit2 = vddnom*(1-(floor(code/4)-2*floor(code/8)))
  let bit3 = vddnom*(1-(floor(code/8)-2*floor(code/16)))
  let bit4 = vddnom*(1-floor(code/16))
  let kick = 0.2m*(alpha+code)/alpha
  alterparam unit = $&unit
  alterparam kick = $&kick
  reset
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  * trap at a 40th of the period reads every frequency about 0.2% lower than at a 55th
  let tmax = period/40
  let tstop = (first+4*(ramp+flat))*unit
  let tdelay = 1.5*unit
  set tdelayval = $&tdelay
  tran $&tmax $&tstop 0 $&tmax
  let diff = v(ph0p)-v(ph0n)
  let diff1 = v(ph1p)-v(ph1n)
  let diff2 = v(ph2p)-v(ph2n)
  let diff3 = v(ph3p)-v(ph3n)
  let ictrl = i(vctrl)
  wrdata ring_c{$code}.txt diff diff1 diff2 diff3 ictrl v(vctrl)
  if $code = 0 | $code = 31
    wrdata ring_nodes_c{$code}.txt v(vcc_ring) v(vdd) v(vcas) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(xring.c0p) v(xring.c0n) v(xring.e0p) v(xring.e0n) v(xring.t0) v(ph0p) v(ph0n) v(xring.c1p) v(xring.c1n) v(xring.e1p) v(xring.e1n) v(xring.t1) v(ph1p) v(ph1n) v(xring.c2p) v(xring.c2n) v(xring.e2p) v(xring.e2n) v(xring.t2) v(ph2p) v(ph2n) v(xring.c3p) v(xring.c3n) v(xring.e3p) v(xring.e3n) v(xring.t3) v(ph3p) v(ph3n) v(xring.s0p0) v(xring.s0p1) v(xring.s0p2) v(xring.s0p3) v(xring.s0p4) v(xring.a0p0) v(xring.a0p1) v(xring.a0p2) v(xring.a0p3) v(xring.a0p4) v(xring.w0p0) v(xring.w0p1) v(xring.w0p2) v(xring.w0p3) v(xring.w0p4) v(xring.w0pf) v(xring.s0n0) v(xring.s0n1) v(xring.s0n2) v(xring.s0n3) v(xring.s0n4) v(xring.a0n0) v(xring.a0n1) v(xring.a0n2) v(xring.a0n3) v(xring.a0n4) v(xring.w0n0) v(xring.w0n1) v(xring.w0n2) v(xring.w0n3) v(xring.w0n4) v(xring.w0nf) v(xring.s1p0) v(xring.s1p1) v(xring.s1p2) v(xring.s1p3) v(xring.s1p4) v(xring.a1p0) v(xring.a1p1) v(xring.a1p2) v(xring.a1p3) v(xring.a1p4) v(xring.w1p0) v(xring.w1p1) v(xring.w1p2) v(xring.w1p3) v(xring.w1p4) v(xring.w1pf) v(xring.s1n0) v(xring.s1n1) v(xring.s1n2) v(xring.s1n3) v(xring.s1n4) v(xring.a1n0) v(xring.a1n1) v(xring.a1n2) v(xring.a1n3) v(xring.a1n4) v(xring.w1n0) v(xring.w1n1) v(xring.w1n2) v(xring.w1n3) v(xring.w1n4) v(xring.w1nf) v(xring.tap1) v(xring.tap2) v(xring.tap3) v(xring.tap4) v(xring.lev1) v(xring.lev2) v(xring.lev3) v(xring.lev4) v(vbt) v(xring.vbtf) v(xring.bypass_b)
    let icc = mean(i(vring))
    wrdata ring_icc_c{$code}.txt icc
  end

  * next period from one cycle at 0.3 V after the start-up
  * The first cycles run short while the swing grows.
  let ta = -1
  let tb = -1
  meas tran ta when diff=0 rise=1 td=$tdelayval > /dev/null
  meas tran tb when diff=0 rise=2 td=$tdelayval > /dev/null
  let measured = tb-ta
  set measuredval = $&measured
  destroy all
  let measured = $measuredval
  if measured > 0
    let period = measured*(alpha+code+1)/(alpha+code)
  else
    let period = period*(alpha+code+1)/(alpha+code)
  end
  let unit = period
  if $code = 3
    let unit3 = unit
  end
  if $code = 13
    let unit13 = unit
  end
  if $code = 26
    let unit26 = unit
  end
end

* hold runs: three codes at both temperature extremes and both vcc extremes,
* vctrl at 0.3, 0.6 and 0.9 V
alterparam vb = 0.6
alterparam vc = 0.9
foreach code 4 14 27
  let code = $code
  let bit0 = vddnom*(1-(code-2*floor(code/2)))
  let bit1 = vddnom*(1-(floor(code/2)-2*floor(code/4)))
  let bit2 = vddnom*(1-(floor(code/4)-2*floor(code/8)))
  let bit3 = vddnom*(1-(floor(code/8)-2*floor(code/16)))
  let bit4 = vddnom*(1-floor(code/16))
  if $code = 4
    let base = unit3
  end
  if $code = 14
    let base = unit13
  end
  if $code = 27
    let base = unit26
  end
  let kick = 0.2m*(alpha+code)/alpha
  alterparam kick = $&kick
  foreach deg -40 125
    foreach supply 2.375 2.625
      * segments widened for a hot run or a low vcc, steps shortened for a cold one
      let hunit = base*1.05
      alterparam unit = $&hunit
      reset
      option temp=$deg
      alter vvcc dc = $supply
      alter vcode0 dc = $&bit0
      alter vcode1 dc = $&bit1
      alter vcode2 dc = $&bit2
      alter vcode3 dc = $&bit3
      alter vcode4 dc = $&bit4
      let tmax = base*0.9/40
      let tstop = (first+2*(ramp+flat))*hunit
      tran $&tmax $&tstop 0 $&tmax
      let diff = v(ph0p)-v(ph0n)
      let diff1 = v(ph1p)-v(ph1n)
      let diff2 = v(ph2p)-v(ph2n)
      let diff3 = v(ph3p)-v(ph3n)
      wrdata ring_hold_c{$code}_t{$deg}_v{$supply}.txt diff diff1 diff2 diff3 v(vctrl)
      destroy all
    end
  end
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
