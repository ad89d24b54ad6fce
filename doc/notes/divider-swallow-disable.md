# Divider swallow disable saturated its latch

The first 2/3 cell forced divide by 2 (p low or force2 high) by pulling the swallowp node of the swallow latch down with an extra 200 uA tail unit behind an lv switch. The swallow node then sat 0.6 V below vcc while the bases of the latch transistors on it were at vcc, so these transistors saturated. The operating point of the chain did not converge at N = 16 and N = 24, where every cell was disabled, and it converged at N = 23 and N = 31.

The enable now enters the swallow latch as a third input of its data stage, like modin in the modout latch. An lv switch turns on a 100 uA unit into a 3.45 kOhm load, so enable_n sits 350 mV below vcc while the cell may swallow and at vcc while it must not. No node of the latch leaves its normal 300 mV swing, and the operating point converges at every N.
