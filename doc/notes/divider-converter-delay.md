# CML to CMOS delay over 300 ps

The first cml_to_cmos coupled inn into a self-biased gain inverter of 0.6u/1.5u at l = 0.26u, followed by a kit inv_1 and an inv_4. In the divider bench at the typical corner its delay was 316 ps, and with an ideal 300 mV source through 1.5 kOhm it was 387 ps at the slow corner, against the 300 ps limit. The gain stage was too weak for a 300 mV input, and three stages were needed only for the polarity.

The gain stage is now 3u/7.5u at the minimum length and the coupling is taken from inp, so one inv_4 restores the polarity. The same source test gives 243 ps at slow and 190 ps at typical. A replica inverter of a third of the gain stage's width was tried to save current, but its trip point differed enough to slow the falling edge by 20 ps, so the replica has the gain stage's size.
