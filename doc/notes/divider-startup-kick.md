# Coupling node lifted at power-up

With the supplies ramping from zero in 5 ns, the coupling capacitor of cml_to_cmos lifted the gate node of its lv inverter with the CML output to 1.61 V at the slow corner, above the 1.32 V rating, and f8 stayed stuck until the node had discharged through the 40 kOhm bias resistor, about 30 ns. Two lv nMOS diodes (2 um) from the gate to the replica node now limit the kick to 1.42 V for about 1 ns and shorten the recovery. They add 5 ps to the converter delay at slow. The remaining kick exists only with supply ramps of nanoseconds.
