* behavioural stand-ins with the ports of the transistor cells

* ring: band law fitted from the ring bench, one phase driven
.subckt ring_model vcc vdd gnd vbn vcas vctrl b0 b1 b2 b3 b4 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n
+ f0=4.4 alpha=12 kvco_rel=0.16 vmid=0.6 vlow=1.7 vhigh=2.0
bcode code gnd v=u(v(b0)-0.6)+2*u(v(b1)-0.6)+4*u(v(b2)-0.6)+8*u(v(b3)-0.6)+16*u(v(b4)-0.6)
bghz ghz gnd v=f0/(1+v(code)/alpha)*(1+kvco_rel*(min(max(v(vctrl),0.1),1.1)-vmid))
aosc ghz clock osc
.model osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aout [clock] [ph1p] out
ainv clock clockb inv
aoutb [clockb] [ph1n] out
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model out dac_bridge(out_low=vlow out_high=vhigh t_rise=20p t_fall=20p)
rph0p ph0p vcc 1k
rph0n ph0n vcc 1k
rph2p ph2p vcc 1k
rph2n ph2n vcc 1k
rph3p ph3p vcc 1k
rph3n ph3n vcc 1k
.ends

* divider: fixed ratio, force2 ignored
.subckt divider_model vcc vdd gnd vbn inp inn p0 p1 p2 p3 force2 fb f8 ratio=20
bdiff diff gnd v=v(inp)-v(inn)
ain [diff] [clock] sense
.model sense adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
adiv clock divided divide
.model divide d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=100e-12 fall_delay=100e-12)
adiv8 clock eighth eight
.model eight d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=100e-12 fall_delay=100e-12)
aout [divided eighth] [fb f8] out
.model out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends

* tri-state pfd with a 300 ps reset delay
.subckt pfd_model vdd gnd ref fb up dn window slip
ain [ref fb] [refd fbd] sense
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
aup one refd nothing reset upd upb flop
adn one fbd nothing reset dnd dnb flop
.model flop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=50e-12 fall_delay=50e-12)
aone one tiehi
.model tiehi d_pullup
anothing nothing tielo
.model tielo d_pulldown
aand [upd dnd] reset delayand
.model delayand d_and(rise_delay=300e-12 fall_delay=50e-12)
axor [upd dnd] flag exor
.model exor d_xor(rise_delay=50e-12 fall_delay=50e-12)
aout [upd dnd] [up dn] out
aflag [nothing nothing] [window slip] out
.model out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends

* pump: ideal steered currents
.subckt pump_model vdd gnd ipump up dn s0 s1 s2 s3 s4 hold out
bscale scale gnd v=u(v(s0)-0.6)+2*u(v(s1)-0.6)+4*u(v(s2)-0.6)+8*u(v(s3)-0.6)+16*u(v(s4)-0.6)
bout gnd out i=2.5u*v(scale)*(u(v(up)-0.6)-u(v(dn)-0.6))*(1-u(v(hold)-0.6))
rpump ipump vdd 50k
.ends

* filter: ideal parts, the ihold ladder as one resistor, and the hold level picked by edge and high
.subckt loop_filter_model vdd gnd ihold hold edge high out r1=17k c1=12.5p c2=120f
r1 out zero r1
c1 zero gnd c1
c2 out gnd c2
rladder ihold gnd 18k
blevel level gnd v=0.6+0.3*u(v(edge)-0.6)*(2*u(v(high)-0.6)-1)
shold out level hold gnd holdswitch
shold1 zero level hold gnd holdswitch
.model holdswitch sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends

* bias: fixed levels
.subckt bias_model vcc vdd gnd en vbn vcas ipump vbt ihold
vvbn vbn gnd 1.0
vvbt vbt gnd 1.0
bcas vcas gnd v=v(vcc)-0.2
iref ipump gnd 10u
ihold gnd ihold 50u
.ends

* buffer: limiting differential stage with an rc output
.subckt buffer_model vcc gnd vbn vcas inp inn outp outn
bp outpi gnd v=v(vcc)-0.15-0.15*tanh(20*(v(inp)-v(inn)))
bn outni gnd v=v(vcc)-0.15+0.15*tanh(20*(v(inp)-v(inn)))
rp outpi outp 100
rn outni outn 100
cp outp gnd 20f
cn outn gnd 20f
.ends


* counter: the flops of circuits/counter.sch as XSPICE gates, for the settling run. Each flop holds
* q xor preset and load clears them, so q starts at the preset; bit 0 counts clk while the retimed gate
* is high, every higher bit toggles on the rise of the bit below, and q7 rising sets the borrow
.subckt counter_model vdd gnd clk load gate preset0 preset1 preset2 preset3 preset4 preset5 preset6
+ q0 q1 q2 q3 q4 q5 q6 q7 borrow
aclk [clk] [dclk] sense
.model sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
xcore vdd gnd dclk load gate preset0 preset1 preset2 preset3 preset4 preset5 preset6
+ q0 q1 q2 q3 q4 q5 q6 q7 borrow counter_core
.ends

* the same counter on a digital clock, which the settling run's ring stand-in gives directly, so that the
* f/8 edges place no analog time points
.subckt counter_core vdd gnd dclk load gate preset0 preset1 preset2 preset3 preset4 preset5 preset6
+ q0 q1 q2 q3 q4 q5 q6 q7 borrow
ain [load gate preset0 preset1 preset2 preset3 preset4 preset5 preset6]
+ [dload dgate dp0 dp1 dp2 dp3 dp4 dp5 dp6] sense
.model sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
aone one tiehi
.model tiehi d_pullup
azero zero tielo
.model tielo d_pulldown
ameta dgate dclk zero dload meta metab flop
async meta dclk zero dload sync syncb flop
abit0 sync dclk zero dload s0 s0b toggle
abit1 one dq0 zero dload s1 s1b toggle
abit2 one dq1 zero dload s2 s2b toggle
abit3 one dq2 zero dload s3 s3b toggle
abit4 one dq3 zero dload s4 s4b toggle
abit5 one dq4 zero dload s5 s5b toggle
abit6 one dq5 zero dload s6 s6b toggle
abit7 one dq6 zero dload s7 s7b toggle
axor0 [s0 dp0] dq0 exor
axor1 [s1 dp1] dq1 exor
axor2 [s2 dp2] dq2 exor
axor3 [s3 dp3] dq3 exor
axor4 [s4 dp4] dq4 exor
axor5 [s5 dp5] dq5 exor
axor6 [s6 dp6] dq6 exor
aborrow one s7 zero dload dborrow dborrowb flop
.model flop d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=30e-12 fall_delay=30e-12)
.model toggle d_tff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=30e-12 fall_delay=30e-12)
.model exor d_xor(rise_delay=30e-12 fall_delay=30e-12)
aout [dq0 dq1 dq2 dq3 dq4 dq5 dq6 s7 dborrow] [q0 q1 q2 q3 q4 q5 q6 q7 borrow] out
.model out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends

* ring and divider together, for the settling run. Two oscillators give f/N and f/8 directly, so the
* analog time step follows the divided clocks. ghz = 1/(a + b code), a and b quadratic in vctrl
.subckt ring_divider_model vdd gnd vctrl b0 b1 b2 b3 b4 force2 fb f8
+ ratio=20 a0=0.25 a1=0 a2=0 b0=0.02 b1=0 b2=0 cvctrl=150f
* the varactors' load on vctrl, which is part of the loop filter's C2
cvctrl vctrl gnd {cvctrl}
bcode code gnd v=u(v(b0)-0.6)+2*u(v(b1)-0.6)+4*u(v(b2)-0.6)+8*u(v(b3)-0.6)+16*u(v(b4)-0.6)
bdv dv gnd v=min(max(v(vctrl),0),1.2)-0.6
bghz ghz gnd v=1/(a0+a1*v(dv)+a2*v(dv)*v(dv)+(b0+b1*v(dv)+b2*v(dv)*v(dv))*v(code))
bdivided divided gnd v=v(ghz)/ratio
beighth eighth gnd v=v(ghz)/8
aoscfb divided fbclock osc
aosc8 eighth clock8 osc
.model osc d_osc(cntl_array=[0 10] freq_array=[0 10e9] duty_cycle=0.5 init_phase=0 rise_delay=150e-12 fall_delay=150e-12)
aout [fbclock clock8] [fb f8] out
.model out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends

* counter idle in lock: only the kit cells on its clock input, with load and gate low as in lock
.subckt counter_clock_load vdd gnd clk load gate preset0 preset1 preset2 preset3 preset4 preset5 preset6
+ q0 q1 q2 q3 q4 q5 q6 q7 borrow
xsync1 meta meta_n clk gnd vdd vdd gnd sg13g2_dfrbp_1
xsync2 sync sync_n clk meta vdd vdd gnd sg13g2_dfrbp_1
xbit0 state0 state0_n clk gnd vdd vdd gnd sg13g2_dfrbp_1
cwireclk clk gnd 4f
rq0 q0 gnd 10k
rq1 q1 gnd 10k
rq2 q2 gnd 10k
rq3 q3 gnd 10k
rq4 q4 gnd 10k
rq5 q5 gnd 10k
rq6 q6 gnd 10k
rq7 q7 gnd 10k
rborrow borrow gnd 10k
.ends
