# Converter delay at the slow and cold crossing

The divider bench was run once outside CI at the slow corner with the temperature set to -40 C (ss, wcs, vcc 2.375 V, vdd 1.14 V), the crossing where the CML tail nodes have the least headroom. Every ratio, duty cycle and Vce was in line with the corners (largest Vce 1.28 V), so the tails keep enough headroom. The cml_to_cmos delay was 365 ps against the 300 ps that holds at the slow corner itself, because the lv inverters of the converter are slowest with ss devices, low vdd and cold. The fb latency was 830 to 843 ps. The chain keeps more than 1 ns of margin on the returned modout at 3.5 GHz, so it divides correctly, and the miss stays listed. Wider gain devices did not help at the hot slow corner, so the remaining remedy is a faster first stage, not yet tried at this crossing.
