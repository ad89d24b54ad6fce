# DC-coupled CML to CMOS converter

A dc path was tried in place of the ac coupling: compensated rppd and cap_cmim dividers (100 kOhm over 50 kOhm) brought both CML outputs to a third of their level, about 0.78 V, into an lv nMOS pair on a 200 uA tail unit with an lv pMOS mirror. At the slow corner the pair needed about 0.65 V of gate-source voltage, so the tail unit's drain sat at 0.08 V and the tail current collapsed. The delay was 350 to 480 ps at slow, and a division to 0.4 with wider devices still gave 380 to 430 ps.

A level shift by emitter followers was ruled out on paper, because each Vbe moves by 0.3 V over temperature and the shifted level must fit under vdd at every corner. The ac-coupled converter was kept.
