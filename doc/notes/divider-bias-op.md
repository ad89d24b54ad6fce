# Bias cell in the divider bench

The divider bench first took vbn and vcas from the bias cell, as the loop does. At the fast corner the operating point failed in the bias cell (trouble in its cascode npn13G2, gmin and source stepping failed) as soon as the divider buffer was connected, with or without the divider, and with vcas from a source as well. The bias cell alone and the bias cell with the ring followers converged. The bench now uses the stand-in bias, a diode-connected tail unit at 100 uA and vcas from a source, at every corner. An earlier version of the bench had run the slow corner with the bias cell and divided correctly at 3.1 and 3.5 GHz, with about 9% less supply current, because the bias cell lowers the unit current with the rppd corner.
