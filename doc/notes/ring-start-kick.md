# Start-up kick and frequency creep

The first benches started the ring from an initial condition with stage 0 forced fully switched (c0n 0.4 V below vcc). Two effects showed up. The varactor gates of the kicked stage took about 1 ns through their 20 kOhm feeds to return to their bias, and one of them read 1.30 V on the device voltage check at typical, which was the kick and not the circuit. The frequency also crept upward for tens of nanoseconds (a time constant of about 8 ns), so that code 0 measured 0.8% apart from a run started another way. Both HBT self-heating and the gate bias start from DC levels that a fully switched stage does not have in oscillation.

The bench now starts with every collector at the mean of its swing and stage 0 only 40 mV apart. The gates then start at their running level, the oscillation is full after about one cycle, and the creep is down to about 0.1 to 0.2% over the measured cycles, the same for every control voltage of a code. The absolute frequencies carry that much uncertainty, while the gain and the overlap, which are differences within a code, barely do. A long run of code 31 at typical settled at 1.2533 GHz from both kinds of start.
