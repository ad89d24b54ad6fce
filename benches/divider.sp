feedback divider at the corner's top frequency, N = 16, 20, 31 and force2

* code 0 at the window top of the corner's ring, 5% up, picked by the corner's vcc
.param f_top = {vcc > 2.55 ? 6.93e9 : (vcc < 2.45 ? 4.14e9 : 5.43e9)}
.param fin = {f_top}
.param period = {1 / fin}

* segments: N = 16 from power-up, then 20, then 31, then force2 with the N = 31 code
* the first fb edge comes 22 to 28 ns after the supplies start at the corners and 35 ns at ss, cold and low
* supply, where the converter's coupling node returns slowest (divider-cold-crossing.md)
.param t_settle = 40n
.param t_n20 = {t_settle + 4.5 * 16 * period}
.param t_n31 = {t_n20 + 4.5 * 20 * period}
.param t_force2 = {t_n31 + 4.5 * 31 * period}
.param t_stop = {t_force2 + 56 * period}
.param edge = 100p
.param ramp = 5n
.csparam fin = {fin}
.csparam period = {period}
.csparam t_n20 = {t_n20}
.csparam t_n31 = {t_n31}
.csparam t_force2 = {t_force2}
.csparam t_stop = {t_stop}
.csparam t_settle = {t_settle}

.include $ROOT/circuits/divider.spice

* supplies ramp from zero as in the loop, and the divider has its own, so icc and idd are its own
vcc vcc 0 pwl(0 0 {ramp} {vcc})
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcc_aux vcc_aux 0 pwl(0 0 {ramp} {vcc})
vdd_aux vdd_aux 0 pwl(0 0 {ramp} {vdd})

* stand-in bias: four diode-connected tail units at 100 uA each and vcas from a source
* the bias cell loaded by the divider buffer has no dc operating point at the fast corner, so it is not used here;
* four units charge the 5 pF of tail gates on vbn within 15 ns
ibias vcc_aux vbn dc 400u
xbias_unit vbn vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=4
vcas vcas 0 pwl(0 0 {ramp} {vcc - 0.2})

* ring stage 1: collector nodes swinging 300 mV behind the ring's 600 Ohm loads, and its followers
vring_mid ring_mid 0 pwl(0 0 {ramp} {vcc - 0.15})
vring_p ring_drive_p ring_mid dc 0 sin(0 0.15 {fin} 0 0 0)
vring_n ring_drive_n ring_mid dc 0 sin(0 0.15 {fin} 0 0 180)
xring_load_p ring_drive_p ring_base_p 0 rppd w=2e-6 l=4.4e-6 m=1 b=0
xring_load_n ring_drive_n ring_base_n 0 rppd w=2e-6 l=4.4e-6 m=1 b=0
cring_p ring_base_p 0 20f
cring_n ring_base_n 0 20f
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

* fb into the pfd's load: one flop clock and the two inverters that match ref's load;
* f8 into eight flop clocks, more than the counter and cell 3 take
xpfd_clock pfd_clock fb vdd_aux 0 sg13g2_inv_1
xpfd_dummy pfd_dummy fb vdd_aux 0 sg13g2_inv_1
xpfd_dummy_slip pfd_dummy_slip fb vdd_aux 0 sg13g2_inv_1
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

* steps above about 10 ps let newton break down at a clock crossing of the cml cells (divider-timestep-abort.md)
let max_step = period / 25
if max_step > 8p
  let max_step = 8p
end
tran $&max_step $&t_stop 0 $&max_step uic

let mid = vecmax(v(vdd)) / 2
let vin = v(inp) - v(inn)
let vout2 = v(xdiv.out2p) - v(xdiv.out2n)
let vout1 = v(xdiv.out1p) - v(xdiv.out1n)
let vout0 = v(xdiv.out0p) - v(xdiv.out0n)

* a failed measure keeps its old value, so every result starts as a marker
set names = ( o2r f8r o2f f8f o2r_8 f8r_8 o2f_8 f8f_8 f8_t o2_t o1_t o0_t in_t )
foreach name $names
  let $name = -1
end
let icc = 1
let idd = 1

* waveforms and segment windows for benches/divider_post.py, which counts the input periods in
* two fb periods late in each segment and in three f8 periods in force2
set wr_singlescale
set wr_vecnames
let fb_wave = v(fb)
let f8_wave = v(f8)
wrdata divider_waves.txt vin fb_wave f8_wave
let from16 = t_n20 - 3.5 * 16 * period
let from20 = t_n31 - 3.5 * 20 * period
let from31 = t_force2 - 3.5 * 31 * period
let from8 = t_force2 + 20 * period
echo "threshold $&mid" > divider_windows.txt
echo "window n16 $&from16 $&t_n20 16 fb_wave 2" >> divider_windows.txt
echo "window n20 $&from20 $&t_n31 20 fb_wave 2" >> divider_windows.txt
echo "window n31 $&from31 $&t_force2 31 fb_wave 2" >> divider_windows.txt
echo "window force2 $&from8 $&t_stop 8 f8_wave 3" >> divider_windows.txt

* cml to cmos delay, both edges, at N = 31 and in force2
let from_c31 = t_force2 - 2 * 31 * period
let from_c8 = t_stop - 20 * period
meas tran o2r when vout2=0 rise=1 td=$&from_c31 > /dev/null
meas tran f8r when v(f8)=$&mid rise=1 td=$&o2r > /dev/null
meas tran o2f when vout2=0 fall=1 td=$&from_c31 > /dev/null
meas tran f8f when v(f8)=$&mid fall=1 td=$&o2f > /dev/null
meas tran o2r_8 when vout2=0 rise=1 td=$&from_c8 > /dev/null
meas tran f8r_8 when v(f8)=$&mid rise=1 td=$&o2r_8 > /dev/null
meas tran o2f_8 when vout2=0 fall=1 td=$&from_c8 > /dev/null
meas tran f8f_8 when v(f8)=$&mid fall=1 td=$&o2f_8 > /dev/null

* fb latency at N = 20, walking back through the chain to the input edge that launched it
let fb_t = -1
let from20 = t_n31 - 2.2 * 20 * period
meas tran fb_t when v(fb)=$&mid rise=1 td=$&from20 > /dev/null
let from_f8 = fb_t - 1n
meas tran f8_t when v(f8)=$&mid rise=last from=$&from_f8 to=$&fb_t > /dev/null
let from_o2 = f8_t - 0.6n
meas tran o2_t when vout2=0 rise=last from=$&from_o2 to=$&f8_t > /dev/null
let from_o1 = o2_t - 0.3n
meas tran o1_t when vout1=0 rise=last from=$&from_o1 to=$&o2_t > /dev/null
let from_o0 = o1_t - 0.6 * period
meas tran o0_t when vout0=0 rise=last from=$&from_o0 to=$&o1_t > /dev/null
let from_in = o0_t - 0.95 * period
meas tran in_t when vin=0 rise=last from=$&from_in to=$&o0_t > /dev/null

* supply currents over the N = 31 segment
let from_i = t_force2 - 2 * 31 * period
meas tran icc avg i(vcc) from=$&from_i to=$&t_force2 > /dev/null
meas tran idd avg i(vdd) from=$&from_i to=$&t_force2 > /dev/null

foreach name $names
  if $name < 0
    echo "error: measure $name failed"
    set failures = 1
  end
end
if (fb_t < 0) | (icc > 0) | (idd > 0)
  echo "error: a latency or supply current measure failed"
  set failures = 1
end

let c2c = 1e12 * max(max(f8r - o2r, f8f - o2f), max(f8r_8 - o2r_8, f8f_8 - o2f_8))
let fb_delay = 1e12 * (fb_t - in_t)
let icc_ma = -1000 * icc
let idd_ma = -1000 * idd
let power_mw = icc_ma * vecmax(v(vcc)) + idd_ma * vecmax(v(vdd))
let fin_ghz = fin / 1e9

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

* largest voltage across two terminals of an lv device once the supplies are up: the sources and
* bulks of the lv nMOS are at gnd and those of the lv pMOS at vdd, so node highs and pMOS gate lows bound it
let lv = vecmax(v(vdd))
set lv_nodes = ( xdiv.xup.gate xdiv.xup.trip xdiv.xup.first f8 xdiv.xdown.sourcep xdiv.xdown.sourcen )
set lv_nodes = ( $lv_nodes xdiv.xcell0.enable_source xdiv.xcell1.enable_source xdiv.xcell2.enable_source )
foreach node $lv_nodes
  let high = -1
  meas tran high max v($node) from=$&t_settle to=$&t_stop > /dev/null
  if high < 0
    echo "error: measure of $node failed"
    set failures = 1
  end
  let lv = max(lv, high)
end
foreach node xdiv.xup.gate xdiv.xup.trip xdiv.xup.first
  let low = 10
  meas tran low min v($node) from=$&t_settle to=$&t_stop > /dev/null
  if low > 5
    echo "error: measure of $node failed"
    set failures = 1
  end
  let lv = max(lv, vecmax(v(vdd)) - low)
end

if $failures = 0
  echo "fin_ghz = $&fin_ghz"
  echo "fb_delay_ps = $&fb_delay"
  echo "c2c_delay_ps = $&c2c"
  echo "icc_ma = $&icc_ma"
  echo "idd_ma = $&idd_ma"
  echo "power_mw = $&power_mw"
  echo "vce_max_v = $&vce"
  echo "lv_vmax_v = $&lv"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
