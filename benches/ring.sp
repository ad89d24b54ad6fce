ring oscillator bands, control gain, vctrl capacitance and device voltages

* bias cell with its enable and pump node
xbias vcc vdd 0 en vbn vcas ipump vbt ihold bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ren vdd en 1k
vpump ipump 0 0.5

* band code through kit inverters, set from the control loop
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

* control voltage
* The loop filter holds vctrl, so a source stands for it. The capacitance
* run adds a 2 ns ramp of dvc in series.
.param dvc=0 tramp=1
vctrl vctrl ramp dc 0.6
vramp ramp 0 dc 0 pwl(0 0 {tramp} 0 {tramp+2n} {dvc})

vring vcc vcc_ring 0
xring vcc_ring vdd 0 vbt vcas vctrl b0 b1 b2 b3 b4 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring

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

* start with every collector at its mean and stage 0 40 mV apart
* A hard kick leaves the varactor gates and the self-heating of the devices
* away from their running values, and the frequency then creeps for tens of ns.
.ic v(xring.c0p)={vcc-0.13} v(xring.c0n)={vcc-0.17}
+ v(xring.c1p)={vcc-0.15} v(xring.c1n)={vcc-0.15} v(xring.c2p)={vcc-0.15}
+ v(xring.c2n)={vcc-0.15} v(xring.c3p)={vcc-0.15} v(xring.c3n)={vcc-0.15}
.option noopiter

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* vdd as a number for the code sources
* Constants live in the const plot, which destroy all keeps.
op
let vddop = v(vdd)
set vddval = $&vddop
destroy all
setplot const
let vddnom = $vddval

* period guess for code 0 at 0.3 V, widened for the corners on the first run
* Every later run takes its period from the last measured one, so that it
* gets 50 steps a cycle and its cycles at any corner.
let pslow = 240p
let alpha = 9
let kv = 0.15
let cycles = 6
let margin = 1.45
let stepfactor = 0.8

* bands, 32 codes by five control voltages
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $code
  let bit0 = vddnom*(1-(code-2*floor(code/2)))
  let bit1 = vddnom*(1-(floor(code/2)-2*floor(code/4)))
  let bit2 = vddnom*(1-(floor(code/4)-2*floor(code/8)))
  let bit3 = vddnom*(1-(floor(code/8)-2*floor(code/16)))
  let bit4 = vddnom*(1-floor(code/16))
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  alter vcode4 dc = $&bit4
  foreach vc 0.3 0.4 0.6 0.8 0.9
    alter vctrl dc = $vc
    let period = pslow*(1-kv*($vc - 0.3))
    let tmax = period*stepfactor/50
    let tstart = 2*period
    let tstop = tstart + (cycles+1)*period*margin
    set pval = $&pslow
    tran $&tmax $&tstop $&tstart $&tmax
    let diff = v(ph0p)-v(ph0n)
    wrdata ring_c{$code}_v{$vc}.txt diff
    if $vc = 0.3
      let ta = -1
      let tb = -1
      meas tran ta when diff=0 rise=1 > /dev/null
      meas tran tb when diff=0 rise=5 > /dev/null
      if ta > 0 & tb > ta
        let measured = (tb-ta)/4
        set pval = $&measured
      end
    end
    if $vc = 0.6
      if $code = 0
        set p0val = $&period
      end
      if $code = 15
        set p15val = $&period
      end
      if $code = 31
        set p31val = $&period
      end
      if $code = 0 | $code = 31
        wrdata ring_nodes_c{$code}.txt v(vcc_ring) v(vcas) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(xring.c0p) v(xring.c0n) v(xring.e0p) v(xring.e0n) v(xring.t0) v(ph0p) v(ph0n) v(xring.g0p1) v(xring.g0p2) v(xring.g0p3) v(xring.s0p0) v(xring.s0p1) v(xring.s0p2) v(xring.s0p3) v(xring.s0p4) v(xring.g0n1) v(xring.g0n2) v(xring.g0n3) v(xring.s0n0) v(xring.s0n1) v(xring.s0n2) v(xring.s0n3) v(xring.s0n4) v(xring.c1p) v(xring.c1n) v(xring.e1p) v(xring.e1n) v(xring.t1) v(ph1p) v(ph1n) v(xring.g1p1) v(xring.g1p2) v(xring.g1p3) v(xring.s1p0) v(xring.s1p1) v(xring.s1p2) v(xring.s1p3) v(xring.s1p4) v(xring.g1n1) v(xring.g1n2) v(xring.g1n3) v(xring.s1n0) v(xring.s1n1) v(xring.s1n2) v(xring.s1n3) v(xring.s1n4) v(xring.c2p) v(xring.c2n) v(xring.e2p) v(xring.e2n) v(xring.t2) v(ph2p) v(ph2n) v(xring.g2p1) v(xring.g2p2) v(xring.g2p3) v(xring.s2p0) v(xring.s2p1) v(xring.s2p2) v(xring.s2p3) v(xring.s2p4) v(xring.g2n1) v(xring.g2n2) v(xring.g2n3) v(xring.s2n0) v(xring.s2n1) v(xring.s2n2) v(xring.s2n3) v(xring.s2n4) v(xring.c3p) v(xring.c3n) v(xring.e3p) v(xring.e3n) v(xring.t3) v(ph3p) v(ph3n) v(xring.g3p1) v(xring.g3p2) v(xring.g3p3) v(xring.s3p0) v(xring.s3p1) v(xring.s3p2) v(xring.s3p3) v(xring.s3p4) v(xring.g3n1) v(xring.g3n2) v(xring.g3n3) v(xring.s3n0) v(xring.s3n1) v(xring.s3n2) v(xring.s3n3) v(xring.s3n4)
        let icc = mean(i(vring))
        wrdata ring_icc_c{$code}.txt icc
      end
    end
    destroy all
    let pslow = $pval
    let margin = 1.1
    let stepfactor = 1
  end
  let pslow = pslow*(alpha+code+1)/(alpha+code)
end

* vctrl capacitance from a 100 mV ramp at code 15
alterparam dvc=0.1
alterparam tramp=3n
reset
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = $&vddnom
alter vctrl dc = 0.55
let period = $p15val
let tmax = period/50
tran $&tmax 8n 0 $&tmax
let diff = v(ph0p)-v(ph0n)
let ictrl = i(vctrl)
wrdata ring_vctrl_cap.txt diff ictrl v(vctrl)
destroy all

* temperature drift of the end bands at mid window
alterparam dvc=0
reset
alter vctrl dc = 0.6
foreach code 0 31
  let code = $code
  let bit = vddnom*(1-floor(code/31))
  alter vcode0 dc = $&bit
  alter vcode1 dc = $&bit
  alter vcode2 dc = $&bit
  alter vcode3 dc = $&bit
  alter vcode4 dc = $&bit
  foreach deg -40 125
    option temp=$deg
    if $code = 0
      let period = $p0val
    else
      let period = $p31val
    end
    let tmax = period*0.8/50
    let tstart = 2*period
    let tstop = tstart + (cycles+1)*period*1.45
    tran $&tmax $&tstop $&tstart $&tmax
    let diff = v(ph0p)-v(ph0n)
    wrdata ring_temp_c{$code}_t{$deg}.txt diff
    destroy all
  end
end
.endc
.end
