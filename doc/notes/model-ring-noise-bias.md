# Ring device noise: bias points held at the wrong node

The first ring noise deck held stage 0's input at each bias point with sources on ph3p and ph3n, the follower outputs of stage 3. Its operating point did not converge at typ: gmin stepping and source stepping failed, the transient operating point ran for minutes, and the VBIC self-heating limiter received NaN. With stage 0's input held, stages 1 to 3 settle to the state that the ring's inversion gives, which is opposite to the held one, so at the ends of the range one follower of stage 3 was forced about 0.4 V below its own level and its current grew without bound.

The deck now holds stage 3's collectors (xring.c3p, xring.c3n) with sources, spread over the collector swing that the sensitivity transient shows, and shorts the follower outputs for ac with large capacitors. The followers then set stage 0's input at their own level, and the held points reach −0.216 to +0.212 V at stage 0's input against −0.214 to +0.212 V in the running ring at typ. The nine points took 66 s of CPU.
