bias cell start-up, output currents and cascode base

.param ramp=10n
.param ten_off=300n ten_on=500n

* supplies ramp up together, en follows vdd through a driver resistance
vcc vcc 0 dc {vcc} pwl(0 0 {ramp} {vcc})
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ven endrive 0 dc {vdd} pwl(0 0 {ramp} {vdd} {ten_off} {vdd} {ten_off+50p} 0 {ten_on} 0 {ten_on+50p} {vdd})
ren endrive en 1k

xbias vcc vdd 0 en vbn vcas ipump vbt ihold bias

* tail units at both ends of the tail node range
vunit_lo unit_lo 0 dc 0.45
xunit_lo unit_lo vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1
vunit_hi unit_hi 0 dc 1.3
xunit_hi unit_hi vbn 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1

* ptat unit of the ring's tails and followers, and the filter's hold current
vunit_ptat unit_ptat 0 dc 0.6
xunit_ptat unit_ptat vbt 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1
vhold ihold 0 dc 0.6

* pump diode node and cascode base current of ring and buffers
vpump ipump 0 dc 0.5
iload vcas 0 dc 30u

* copy of the loop filter resistor
vfilter filter 0 dc 0.35
xfilter filter 0 0 rppd w=1e-6 l=136e-6 m=1 b=0

.control
set num_threads=1
set failures = 0

* start-up from the supply ramp and from en
* gear here, because trap keeps ringing on the currents into the ideal probe sources
option method=gear
tran 50p 800n 0 0.2n
let iunit = -i(vunit_lo)
let ipump_t = -i(vpump)

* a failed measure keeps its old value, so every result starts as a marker
let unit_up = -1
let pump_up = -1
let unit_re = -1
let pump_re = -1
meas tran unit_up find iunit at=290n
meas tran pump_up find ipump_t at=290n
meas tran unit_re find iunit at=790n
meas tran pump_re find ipump_t at=790n
if unit_up < 10u | pump_up < 1u | unit_re < 10u | pump_re < 1u
  echo "error: the bias is not running before en falls or at the end of the run"
  set failures = 1
end

* settling into a 2% band around the value reached before en falls and at the end
let dev_unit_up = abs(iunit - unit_up) - 0.02 * unit_up
let dev_pump_up = abs(ipump_t - pump_up) - 0.02 * pump_up
let dev_unit_re = abs(iunit - unit_re) - 0.02 * unit_re
let dev_pump_re = abs(ipump_t - pump_re) - 0.02 * pump_re

let t_unit_up = -1
let t_pump_up = -1
let t_unit_re = -1
let t_pump_re = -1
meas tran t_unit_up when dev_unit_up=0 cross=last from=0 to=295n
meas tran t_pump_up when dev_pump_up=0 cross=last from=0 to=295n
meas tran t_unit_re when dev_unit_re=0 cross=last from=500n to=795n
meas tran t_pump_re when dev_pump_re=0 cross=last from=500n to=795n
if t_unit_up < 0 | t_pump_up < 0 | t_unit_re < 0 | t_pump_re < 0
  echo "error: a start-up time was not found"
  set failures = 1
end
let start_supply = 1e9 * max(t_unit_up, t_pump_up)
let start_en = 1e9 * (max(t_unit_re, t_pump_re) - 500n)
set start_supply = $&start_supply
set start_en = $&start_en

* largest vce of the bias transistors over the run
let vce_bias = vecmax(v(xbias.c2t) - v(xbias.c2))
let vce_bias = max(vce_bias, vecmax(v(xbias.c2) - v(xbias.e2)))
let vce_bias = max(vce_bias, vecmax(v(xbias.c3t) - v(xbias.c3)))
let vce_bias = max(vce_bias, vecmax(v(xbias.c3)))
let vce_bias = max(vce_bias, vecmax(v(xbias.nb)))
set vce_bias = $&vce_bias

* settled outputs at the corner
op
let iu_lo = -1e6 * i(vunit_lo)
let iu_hi = -1e6 * i(vunit_hi)
let ip_lo = -1e6 * i(vpump)
let vcas_loaded = v(vcas)
let icc = 1e6 * (-i(vcc) - i(vdd) - 30u)
set iu_lo = $&iu_lo
set iu_hi = $&iu_hi
set ip_lo = $&ip_lo
set vcas_loaded = $&vcas_loaded
set icc = $&icc
alter vpump dc = 1.0
op
let ip_hi = -1e6 * i(vpump)
set ip_hi = $&ip_hi
alter vpump dc = 0.75
op
let icp_r1 = 0.35 * i(vpump) / i(vfilter)
set icp_r1 = $&icp_r1
let iptat = -1e6 * i(vunit_ptat)
set iptat = $&iptat
let ihold = 1e6 * i(vhold)
set ihold = $&ihold
let vdd_level = v(vdd)
set vdd_level = $&vdd_level

* supply current with en low
alter ven dc = 0
op
let ioff_ua = 1e6 * (-i(vcc) - i(vdd) - 30u)
set ioff_ua = $&ioff_ua
alter ven dc = $vdd_level

* icp x r1 over the temperature range at this process corner
option temp = -40
op
let icp_r1_cold = 0.35 * i(vpump) / i(vfilter)
set icp_r1_cold = $&icp_r1_cold
let iptat_cold = -1e6 * i(vunit_ptat)
set iptat_cold = $&iptat_cold
let ihold_cold = 1e6 * i(vhold)
set ihold_cold = $&ihold_cold
option temp = 125
op
let icp_r1_hot = 0.35 * i(vpump) / i(vfilter)
set icp_r1_hot = $&icp_r1_hot
let iptat_hot = -1e6 * i(vunit_ptat)
set iptat_hot = $&iptat_hot
let ihold_hot = 1e6 * i(vhold)
set ihold_hot = $&ihold_hot

if $failures = 0
  echo "start_supply_ns = $start_supply"
  echo "start_en_ns = $start_en"
  echo "start_ns = $start_supply"
  echo "start_ns = $start_en"
  echo "i_unit_ua = $iu_lo"
  echo "i_unit_ua = $iu_hi"
  echo "ipump_ua = $ip_lo"
  echo "ipump_ua = $ip_hi"
  echo "vcas_v = $vcas_loaded"
  echo "icp_r1_v = $icp_r1"
  echo "icp_r1_cold_v = $icp_r1_cold"
  echo "icp_r1_hot_v = $icp_r1_hot"
  echo "i_ptat_ua = $iptat"
  echo "i_ptat_cold_ua = $iptat_cold"
  echo "i_ptat_hot_ua = $iptat_hot"
  echo "ihold_ua = $ihold"
  echo "ihold_cold_ua = $ihold_cold"
  echo "ihold_hot_ua = $ihold_hot"
  echo "icc_ua = $icc"
  echo "ioff_ua = $ioff_ua"
  echo "vce_max_v = $vce_bias"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
