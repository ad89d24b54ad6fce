* feedback divider, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0

.subckt divider vcc vdd gnd vbn inp inn p0 p1 p2 p3 force2 fb f8

* cml cells 0 to 2
xcell0 vcc vdd gnd vbn inp inn mod1p mod1n p0 force2 out0p out0n mod0p mod0n cml_div23
xcell1 vcc vdd gnd vbn out0p out0n mod2p mod2n p1 force2 out1p out1n mod1p mod1n cml_div23
xcell2 vcc vdd gnd vbn out1p out1n mod3p mod3n p2 force2 out2p out2n mod2p mod2n cml_div23

* cmos cell 3, modin tied active
xup vcc vdd gnd vbn out2p out2n f8 cml_to_cmos
xcell3 vdd gnd f8 vdd p3 fb mod3 div23_cmos
xdown vcc vdd gnd vbn mod3 mod3p mod3n cmos_to_cml
.ends
