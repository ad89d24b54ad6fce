ring tail and follower bias at the first count, from the supply ramp with the filter's bypass

* logic times
* The logic leaves reset at 50 ns and clocks on the reference, whose rising edges come at 3 ns plus
* whole periods, so its first edge out of reset is at 53 ns. The sequencer's timer starts at
* STARTUP_CYCLES - 1 and counts down on each edge, and on the edge after it reaches zero (edge
* STARTUP_CYCLES) the sequencer clears bypass and starts calibration. Calibration loads the counter
* with a timer of 1 and raises gate two edges later (edge STARTUP_CYCLES + 2). Both moments carry
* about 0.3 ns from the reference source through its inverters, the bridges and a kit buffer.
* This is the earliest opening, with no register write after reset. The loop bench's wrapper writes N
* on the first edge and restarts on the second, which delays both moments by two edges (cycles + 2).
.param cycles=20 period=10n firstedge=53n logicdelay=0.3n ramp=5n
.param topen={firstedge+(cycles-1)*period+logicdelay}
.param tgate={topen+2*period}
.csparam topen={topen}
.csparam tgate={tgate}

* supplies ramp from zero as in the loop, en from a tie cell
vvcc vcc 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xtieen en vdd 0 sg13g2_tiehi
xbias vcc vdd 0 en vbn vcas ipump vbt ihold bias
vpump ipump 0 0.5

* bypass from the logic's reset level through a kit buffer
* The DC level is the open state, so that the operating point gives the final vbtf.
vbypasssource bypasssource 0 dc 0 pwl(0 0 {ramp} {vdd} {topen} {vdd} {topen+50p} 0)
xbufferbypass bypass bypasssource vdd 0 sg13g2_buf_1

* mid window, code 31
vctrl vctrl 0 dc 0.6 pwl(0 0 {ramp} 0.6)
xring vcc vdd 0 vbt vcas vctrl bypass vdd vdd vdd vdd vdd ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring

* one buffer on every phase, as in the loop
xbufi vcc 0 vbn vcas ph0p ph0n ip in phase_buffer
xbufd vcc 0 vbn vcas ph1p ph1n dp dn divider_buffer
xbufq vcc 0 vbn vcas ph2p ph2n qp qn phase_buffer
xbufx vcc 0 vbn vcas ph3p ph3n xp xn divider_buffer
xcip ip 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcin in 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcqp qp 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcqn qn 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1
xcdp dp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcdn dn 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcxp xp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcxn xn 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1

* ring held still
* The pairs are balanced at every DC level, so the resistors leave the bias as it is. An oscillating
* ring needs a step some 25 times shorter and adds a ripple of about 0.5 mV pp on vbtf that a
* count averages out.
.param rstill=1
rstill0 ph0p ph0n {rstill}
rstill1 ph1p ph1n {rstill}
rstill2 ph2p ph2n {rstill}
rstill3 ph3p ph3n {rstill}

* small-signal current into vbt for the filter's corners, none at DC
ivbtac 0 vbt dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final level, en high and the bypass open
op
let vddop = v(vdd)
set vddval = $&vddop
let vfinal = v(xring.vbtf)
let leakage = (v(vbt) - v(xring.vbtf))*1e6
set vfinalval = $&vfinal
echo "vbt_final_v = $&vfinal"
echo "leakage_uv = $&leakage"

* filter corner open, and the bypass's corner closed
ac dec 50 1k 10meg
let gain = abs(v(xring.vbtf)/v(vbt))
meas ac fopen when gain=0.70710678
let corner = fopen/1e3
echo "filter_corner_khz = $&corner"
alter vbypasssource dc = $vddval
op
ac dec 50 100k 1g
let gain = abs(v(xring.vbtf)/v(vbt))
meas ac fclosed when gain=0.70710678
let closed = fclosed/1e6
echo "bypass_corner_mhz = $&closed"
alter vbypasssource dc = 0

* start-up from the supply ramp
* the switch's charge is a fraction of a femtocoulomb, so the charge tolerance is tightened
option chgtol=1e-17
let tstop = tgate + 2n
tran 0.5n $&tstop 0 0.5n
wrdata ring_startup.txt v(vbt) v(xring.vbtf) v(bypass) v(vdd) v(vcc)
meas tran vgate find v(xring.vbtf) at=$&tgate
let tbefore = topen - 0.1n
let tafter = topen + 3n
meas tran vbefore find v(xring.vbtf) at=$&tbefore
meas tran vafter find v(xring.vbtf) at=$&tafter
let error = (vgate - $vfinalval)*1e3
let step = (vafter - vbefore)*1e3
let opentime = topen*1e9
let gatetime = tgate*1e9
echo "bypass_open_ns = $&opentime"
echo "first_gate_ns = $&gatetime"
echo "opening_step_mv = $&step"
echo "vbt_error_mv = $&error"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
