# Counter bench: measure results read as figures

signoff listed `level` and `idd` among the counter's figures, with a range of values. Every `meas` in the control block prints `name = value`, and signoff takes each such line as a figure.

The point reads and the timing measures now write their own output to /dev/null. A measure that fails still prints its failure, and the bench prints an error line and withholds the figure that rests on it, together with every figure printed after it. Each result is checked against a sentinel value before it is used.
