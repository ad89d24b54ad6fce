# Uneven carries in the band bank

With the first switch sizing (one finger for bits 0 and 1, then 2, 4 and 8 fingers of 1.2 um), every carry into bit 2 and above stepped 1/f by about 15% more than an LSB step. A single-finger device has almost twice the drain area per micron of a multi-finger one, so bits 0 and 1 kept a larger off-state capacitance and gained less when switched on.

Every bit is now 2^k copies of one switch (w = 0.6 um, l = 0.13 um, ng = 2) beside 2^k copies of one cap_cmim unit, set with the instance multiplier. On resistance times capacitance and the off-state share are then the same for every bit, and the band table shows no step at the carries.
