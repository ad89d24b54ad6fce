# Whole-loop run out of memory

`make lock` on a6f4eb4, run at the lowest priority beside other runs, was killed by the kernel after about three hours: ngspice had reached 14 GB of resident memory on a 23 GB machine. The whole-loop run kept the vector of every node at every 5 ps step, while it writes out only 25 of them. The run now declares those 25 with `.save`, so ngspice keeps nothing else. It was restarted on 4a1eebf and has not been run to its end.
