# Filter values: the idle pump is part of the filter

The model bench reads R1, C1 and C2 from an ac run at vctrl, with the filter and the idle pump (up, dn and hold low) and out held at 0.6 V through a large inductor. Fitting Y = s C2 + s C1/(1 + s R1 C1) to it from 10 kHz to 100 MHz failed the bench's own 5% check at typ: the worst point was 11% off, and the values (R1 27.6 kΩ, C1 6.61 pF, C2 0.27 pF) were far from the schematic's 35 kΩ and 6 pF.

The filter alone fits exactly: 35.0 kΩ, 6.04 pF and 0.138 pF, with the conductance settling at 1/R1 above 3 MHz. With the idle pump its conductance peaks at 3.8e-5 S near 10 MHz, a third above 1/R1, and falls to 1.4e-5 S at 300 MHz, below it. The pump's off switches couple out to its current-source drains, which the dummy buffer drives at the level of out, so out sees an active load and not only the switches' capacitance. Its effect lies in the loop's band: the best lumped filter over 10 kHz to 30 MHz is R1 = 27.2 kΩ, C1 = 6.61 pF and C2 = 0.26 pF, and it still misses the measured impedance by up to 5% in magnitude and 3° in phase near 2.5 MHz.

The bench therefore keeps the measured admittance (1 kHz to 1 GHz) in the parameters, and the linear loop uses it with the varactors' capacitance added. The plant keeps the lumped values fitted from 10 kHz to 30 MHz, and the bench prints their misfit. Today's R1 of 35 kΩ acts as about 27 kΩ in the loop, which lowers the margin that the filter's zero gives, so the pump's output admittance belongs in the pump and filter design.
