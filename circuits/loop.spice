* blequa loop: every analog block of the synthesizer, logic outside

.subckt blequa_loop vcc vdd gnd en ref
+ b0 b1 b2 b3 b4 s0 s1 s2 s3 s4 n0 n1 n2 n3 n4 p0 p1 p2 p3 force2 hold edge high load gate bypass
+ q0 q1 q2 q3 q4 q5 q6 q7 borrow window slip fb f8 vctrl
+ outip outin outqp outqn

xbias vcc vdd gnd en vbn vcas ipump vbt ihold bias

xring vcc vdd gnd vbt vcas vctrl bypass b0 b1 b2 b3 b4 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring

* one identical buffer on every stage keeps stages 0 and 2 in quadrature
xbufi vcc gnd vbn vcas ph0p ph0n outip outin phase_buffer
xbufd vcc gnd vbn vcas ph1p ph1n clkp clkn divider_buffer
xbufq vcc gnd vbn vcas ph2p ph2n outqp outqn phase_buffer
xbufx vcc gnd vbn vcas ph3p ph3n dummyp dummyn divider_buffer

* dummy buffer load, the size of the divider's clock input
xcdummyp dummyp gnd cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcdummyn dummyn gnd cap_cmim w=3.2e-6 l=3.2e-6 m=1

xdiv vcc vdd gnd vbn clkp clkn p0 p1 p2 p3 force2 fb f8 divider

* preset 4N
xzero0 vdd gnd zero tielo
xcount vdd gnd f8 load gate zero zero n0 n1 n2 n3 n4 q0 q1 q2 q3 q4 q5 q6 q7 borrow counter

xpfd vdd gnd ref fb up dn window slip pfd
* the ring's frequency falls with vctrl, so up and dn cross into the pump
xpump vdd gnd ipump dn up s0 s1 s2 s3 s4 hold vctrl pump
xfilter vdd gnd ihold hold edge high vctrl loop_filter
.ends

.subckt tielo vdd gnd out
xtie out vdd gnd sg13g2_tielo
.ends
