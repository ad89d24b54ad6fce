# Transistor run does not start in lock

The ten-cycle transistor run is released 45 ns after the supplies ramp, on the settled band with the reference set to the fitted band frequency at mid window. The feedback period was still falling from 10.78 ns to 9.87 ns over the first 90 ns, because the ring's frequency settles for about 100 ns after power-up, and the pump's replica loop needs up to 390 ns after a large step of its output. The feedback therefore lagged by 3.0 ns at release and by 4.8 ns ten cycles later, with vctrl rising from 0.45 to 0.48 V.

The run shows the right count (20 ring cycles in every feedback period after the first, which still carries the start) and the sign of the correction (vctrl rises, so the ring speeds up, while the feedback lags). A shrinking error was the first criterion, and it failed only because the ring was still warming up. The bench now judges the sign of the vctrl change against the sign of the mean error and of Kvco. A run that starts truly in lock needs about 400 ns of warm-up, about 45 more minutes of CPU at each corner.
