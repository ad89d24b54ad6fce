# Temperature drift of a band

At fixed code and control voltage the ring slows by about 13% at code 31 and 20% at code 0 from -40 C to 125 C (typical process and supplies, with the bias cell). A band chosen at -40 C must hold lock at 125 C, which needs half its span to cover half a step, the 25 MHz count resolution and the drift. At code 31 the half span is about 45 MHz and the drift about 175 MHz, so the lock margin is negative by about 170 MHz, and the same holds at every code.

The cause was found by heating one class of devices at a time in a run at -40 C. Raising only the npn13G2 by 80 K (instance dtemp) slowed code 31 by 86 MHz and code 0 by 460 MHz. Raising only the lv MOS by 165 K sped code 31 up by 20 MHz (the varactor threshold and the switch resistance partly cancel), and raising only the rppd slowed it by 20 MHz. The bias cell is not the cause either, since a constant 100 uA reference gave the same drift. At constant current the HBT stages switch more slowly when hot, because the pair needs several thermal voltages of input to steer its tail and the thermal voltage grows by 70% over the range, while the swing stays at about 0.3 V.

The varactors cannot take this up. The drift equals about 1 V of control voltage, more than the whole window. It is not fixed in the ring, and this requirement stays unmet. A fix would need a tail current that rises with temperature (swing in proportion to the thermal voltage), which the bias convention of the HBT blocks does not provide, or a larger swing, which the cascode headroom at vcas = vcc - 0.2 V does not allow. Until then the loss-of-lock detector and a new calibration have to carry the PLL across large temperature changes.
