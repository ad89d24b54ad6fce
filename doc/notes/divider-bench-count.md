# Divider bench: miscounts of the count itself

The first count in the deck compared each fb period with N by `floor(ratio + 0.5) != N`. ngspice's control language has no `!=`, the test was never true, and a window that had slipped into the next segment (36.3 input periods over two fb periods) passed with no error. The comparison now lives in benches/divider_post.py, whose tests include a period of N + 1, one of N - 1 and a division by 2N.

The post script first counted the input rising edges between two fb rising edges. At the slow corner the fb latency (747 ps) ends 0.09 input periods after an input edge, and the converter's coupling was still moving it by 15 ps during the N = 16 window, so one period read 17 while its length was 16.07 input periods. Each period is now its length over the mean input period, rounded, which a drift of less than half an input period cannot move. The largest leftover fraction is printed as edge_drift_periods (0.06 to 0.10 at the three corners). Edges are taken with hysteresis (50 mV on the differential input, 20% of the threshold on fb and f8).
