ring alone: fastest band at both ends of the control window

* bias and buffers are not cells of this configuration, so their netlists come in here
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/phase_buffer.spice
.include $ROOT/build/netlist/divider_buffer.spice

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
xbias vcc vdd 0 vdd vbn vcas ipump vbt ihold bias
vpump ipump 0 0.5

* code 0, every bank bit off
vctrl vctrl 0 0.9
xring vcc vdd 0 vbt vcas vctrl vdd 0 0 0 0 0 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring

* stage loads as in the loop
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

.ic v(xring.c0p)={vcc-0.13} v(xring.c0n)={vcc-0.17}

.control
set num_threads=1
tran 4p 4n 1.5n 4p
let diff = v(ph0p)-v(ph0n)
meas tran ta when diff=0 rise=1
meas tran tb when diff=0 rise=5
let fhigh = 4/(tb-ta)/1e9
set fhighval = $&fhigh
alter vctrl dc = 0.3
tran 4p 4n 1.5n 4p
let diff = v(ph0p)-v(ph0n)
meas tran tc when diff=0 rise=1
meas tran td when diff=0 rise=5
let flow = 4/(td-tc)/1e9
let fmax = max(flow, $fhighval)
echo "f_vctrl_high_ghz = $fhighval"
echo "f_vctrl_low_ghz = $&flow"
echo "f_high_ghz = $&fmax"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
