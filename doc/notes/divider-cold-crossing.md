# Converter delay at the slow and cold crossing

The divider bench was run once outside CI at the slow corner with the temperature set to -40 C (ss, wcs, vcc 2.375 V, vdd 1.14 V), the crossing where the CML tail nodes have the least headroom. Every ratio, duty cycle and Vce was in line with the corners (largest Vce 1.28 V), so the tails keep enough headroom. The cml_to_cmos delay was 365 ps against the 300 ps that holds at the slow corner itself, because the lv inverters of the converter are slowest with ss devices, low vdd and cold. The fb latency was 830 to 843 ps. The chain keeps more than 1 ns of margin on the returned modout at 3.5 GHz, so it divides correctly, and the miss stays listed. Wider gain devices did not help at the hot slow corner, so the remaining remedy is a faster first stage, not yet tried at this crossing.

## First window at the cold crossing with the 4.14 GHz clock

`make crossings` on a6f4eb4 ran the divider bench at the slow and cold crossing with the clock at the slow corner's 4.14 GHz, and the bench stopped: the N = 16 window (28.9 to 42.4 ns) held only two feedback edges. The divider counted correctly once it ran (periods of 3.91, 4.84 and 7.49 ns for N = 16, 20 and 31), but its first feedback edge came at 35.0 ns, against 25.0, 27.5 and 22.6 ns at typ, slow and fast (clean-clone run of 94d9cd5). Its start is set by the converter's coupling node, lifted by the 5 ns supply ramp, returning to the trip point through its bias resistor (divider-startup-kick.md), which is slowest with ss devices, low vdd and cold. In the loop the divider has run for tens of nanoseconds before reset is released at 50 ns and the first count, so the block is not mended; the bench's settling time goes from 25 to 40 ns and the post script prints the first edge as fb_start_ns. Rerun at the crossing (`signoff sim benches/crossings.toml divider --corner slow_cold`, working tree on a6f4eb4 with that change): fb_start_ns = 35.0, no count error in 9 periods, 173 CPU s.
