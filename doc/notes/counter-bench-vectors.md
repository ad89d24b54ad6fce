# Counter bench: control vectors shadowed the waveforms

The first run of benches/counter.sp read q = 64 with no borrow in all three cases, and the supply current came out as exactly 0.

The .control loop stored the read time in a vector called `time`, which replaced the transient's own time scale, so every `meas` looked at the same point. A second vector, `preset`, had the name of the preset nets, and the expected value became a waveform instead of a number.

The vectors were renamed (`readout`, `initial`) and the case parameters became `initialN` and `countN`. Names in the control block must not match a net or `time`.
