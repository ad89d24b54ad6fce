# Corner crossings

`make crossings` runs each block's shortest bench at four crossings that the specification's ranges allow, outside CI: ss devices and wcs passives at −40 °C with 1.14 V and 2.375 V (slow_cold), ff and bcs at 125 °C with the same low supplies (fast_hot_low), and ss or ff devices against the opposite passives at 27 °C and nominal supplies. doc/crossings.md holds signoff's report of every run, generated on 072f579. Every figure there is from the schematic.

## Results

| bench | slow_cold | fast_hot_low | slow devices, fast passives | fast devices, slow passives |
|---|---|---|---|---|
| bias, buffer, counter, pfd | every row met | every row met | every row met | every row met |
| divider | every row met | every row met | every row met | every row met |
| ring | every row met | ring_hold −0.91 MHz | every row met | no operating point in the hold runs at −40 °C, no figure |
| pump | switching charge 1.03 fC, filter_hold 259 ns | pump_match 2.47%, switching charge 2.41 fC | switching charge 0.86 fC | switching charge 0.62 fC |
| spur | no operating point in the 0.6 V lock run, no figure | offset 62.2 ps | no operating point in the 0.9 V lock run, no figure | offset 29.7 ps |

## Mended

The divider bench stopped at slow_cold in the first run (a6f4eb4), because the divider's first feedback edge came at 35 ns, after the bench's first window had opened (divider-cold-crossing.md). The bench now settles for 40 ns, and the divider meets every row at every crossing.

## Listed

The misses stand in signoff/pending as rows of the project's own. The pump and spur misses are rows that are already open at the slow and fast corners (pump-offset.md). filter_hold at slow_cold is 59 ns over its 200 ns and ring_hold at fast_hot_low 0.91 MHz short; neither cause was traced. The two failed operating points come from the npn13G2 self-heating limiter receiving NaN during gmin stepping, as in the transistor run and the model's noise decks at fast; the ring noise decks were mended by starting each point from its neighbour's operating point (model-ring-noise-fast.md), and the same start has not been tried in the ring's hold runs or the spur bench's lock runs.
