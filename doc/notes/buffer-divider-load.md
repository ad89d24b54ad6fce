# Operating point with the 2/3 cell as load

With the real cml_div23 as the divider buffer's load, benches/buffer.sp stopped at the operating point at the slow corner, and after a later revision of the cell also at typical and fast: gmin and source stepping both failed, and the VBIC thermal limiter received NaN. The cell alone, with the bias cell and ideal static clock levels, also failed, so the problem lies in the cell's operating point and not in the buffer.

The bench now loads the divider buffer with a copy of the cell's clock input: one npn13G2 follower a side at 200 uA with its 4 fF wire, feeding the clock pairs of the four latches at 200 uA each. That copy converges at every corner. The real cell was checked once from a supply ramp at the fast corner, where it divided a 5 GHz input by 2.
