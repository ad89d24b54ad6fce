# Fault: the pump's bit-4 up unit short

tests/faults/pump_msb_unit_short.patch gives the up current unit of pump bit s4 the multiplier of bit s3 (m = 8 instead of 16), as when a bit row of the schematic is copied. The fault check of `signoff run` plants it and expects the `pump` bench's `pump_current` row to fail, since the up current at s = 22 then falls eight units short.

Run once by hand at typ on the schematic, `signoff sim signoff/blequa.toml pump --corner typ` on a patched copy of commit c2d4480's circuits gave icp_error_max_pct = 35.7% (10% allowed) and icp_mismatch_max_pct = 45.2%. The clean pump gives 1.47% and 2.65%.

The same slip moves the rows of the model. `signoff sim signoff/blequa.toml model --corner typ` on the patched copy, with the pump table of that time (scales 12 to 28), against the same run on the clean copy:

| figure | clean | patched |
|---|---|---|
| icp_unit_ua | 2.564 | 2.207 |
| icp_mismatch_pct | 0.03 | 50.3 |
| bw_min_mhz | 1.74 | 1.37 |
| bw_max_mhz | 4.37 | 3.51 |
| pm_min_deg | 52.3 | 56.5 |
| lock_time_us | 2.215 | 2.295 |

The fault is aimed at the pump bench because it takes 5 CPU minutes a corner against about 13 for the model bench.
