# Transistor run's ring fit at three codes

The transistor run fits the ring at five codes (31, 24, 16, 8 and 0) only to find the target band and the gain's sign. A fit at three codes (31, 16 and 0) was tried to save CPU time, and `signoff sim signoff/blequa.toml loop_transistors` stopped at slow and fast on "the ring gave 2 edges at code 0, 0.3 V". Each code's windows come from the period that the codes before it predict, and extrapolated from codes 31 and 16 the period of code 0 was predicted too short, so three and a half predicted periods held only two edges. The fit went back to five codes.
