# Counter stand-in of the settling run

The settling run took about 38 CPU minutes a corner with the counter on transistors, most of it in the counter's 456 kit-cell devices, which are evaluated at every time step of the run. The counter only divides the f/8 clock during the four or five gate windows of calibration, so the settling run now takes it as a stand-in beside the ring and divider. The counter bench keeps judging it on transistors at every corner, and `make lock` keeps it in the whole loop.

The first stand-in was a SystemVerilog model of the counter in d_cosim, built by vlnggen like the logic. ngspice 45 then stopped with a segmentation fault at the first time point. A small deck shows the cause: two d_cosim instances in one circuit crash, whether they load two different Verilator libraries, the same library twice, or one Verilator and one Icarus design. Either instance alone runs.

The stand-in (counter_model in benches/loop_models.spice) is therefore built of XSPICE gates and flops in the structure of circuits/counter.sch: two retiming flops on the clock, each bit holding q xor preset so that load only clears the flops, bit 0 counting while the retimed gate is high, every higher bit toggling on the rise of the bit below, and q7 rising setting the borrow. tests/test_loop_models.py runs it on the counter bench's cases (preset 64 with 79 edges gives 241 and borrow, 124 with 156 gives 224 and borrow, 80 with 79 gives 1) and on a closed gate.

With this stand-in and the ring and divider stand-ins, a profile of 200 ns of the settling run at typ (commit 746e399) spent 58.6 s in device loads: 38 s of it in the PFD's 210 kit-cell devices, 22 s in the pump and about 6 s in the bias, filter, reference drivers and the kit buffers on the logic's outputs. A larger maximum step saved little, because the PFD's edges set the step every reference cycle. The logic outputs that reach only stand-ins (band, p, force2, load and gate) now leave their bridges without a kit buffer, and the static configuration that only the logic and stand-ins read comes from sources, which saved about a tenth.
