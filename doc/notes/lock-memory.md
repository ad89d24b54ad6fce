# Whole-loop run out of memory

`make lock` on a6f4eb4, run at the lowest priority beside other runs, was killed by the kernel after about three hours: ngspice had reached 14 GB of resident memory on a 23 GB machine. The whole-loop run kept the vector of every node at every 5 ps step, while it writes out only 25 of them. The run now declares those 25 with `.save`, so ngspice keeps nothing else. It was restarted on 4a1eebf and has not been run to its end.

## Runs stopped with the session

The run on 4a1eebf was stopped after about an hour, when the working session it ran in ended, and left nothing, because the run wrote its vectors only at its end. The run now writes them every 250 ns, and it stops at 1.75 us instead of 2.5 us: at typ the loop is within 50 ps from 1.16 us, and at about 8 CPU s a simulated nanosecond the run takes some 4 CPU hours. The run on 502dc28 was stopped the same way past 1.75 us, and the README gives its figures from the vectors written there.
