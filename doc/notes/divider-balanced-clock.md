# Divider operating point with a balanced clock

With the ring outputs given as sines that start at their crossing, the divider's clock sits at zero differential in the operating point. Every latch is then half transparent and half holding, and Newton iteration failed to converge (gmin and source stepping both failed, 38,000 iterations). A single cml_div23 cell with a balanced dc clock fails in the same way.

Even with a definite clock the chain's operating point stayed fragile. The VBIC thermal node went to NaN during gmin stepping at the typical corner once the cml to cmos converter held f8 at mid-rail. The bench therefore starts like the loop bench, with the supplies ramping from zero in 5 ns and `uic`, and it measures from 50 ns on. A deck that needs an operating point of the divider must start the ring from a definite state, as the loop's `.ic` on stage 0 does.
