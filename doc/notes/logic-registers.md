# Logic registers

The register block (logic/registers.sv) sits on a synchronous port of blequa_logic. A write takes effect on the rising edge where write is high, with address and write_data. read_data shows the register at address one cycle after the address is set, and unused bits read as 0. Writes to the status registers and to unlisted addresses are ignored.

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0x00 | N | 4:0 | 20 | divide ratio, 16 + bits 3:0, so bit 4 reads as 1 whatever was written. It drives the n output, the counter's preset[6:2]. Every write restarts the calibration |
| 0x01 | BAND | 4:0 | 15 | start band of the calibration, or the band itself when bit 8 is set |
| 0x01 | BAND | 8 | 0 | manual band: released at bits 4:0 without a count |
| 0x02 | ALPHA | 9:0 | 158 | α of the fold in sixteenths (158 is 9.88) |
| 0x03 | DUTY_I | 4:0 | 16 | duty trim of the I buffer |
| 0x04 | DUTY_Q | 4:0 | 16 | duty trim of the Q buffer |
| 0x05 | SKEW_Q | 4:0 | 16 | skew trim of the Q buffer |
| 0x06 | STATUS | 0 | 0 | lock, read only |
| | | 1 | 0 | unreachable: the last calibration ended at an end code whose edge count kept its sign |
| | | 2 | 0 | calibration running |
| | | 6:4 | 0 | counts of the current or last calibration, the edge count included |
| | | 12:8 | 15 | band now driven |
| 0x07 | RESIDUE | 15:0 | 0 | last residue R = 4N − M, sign-extended two's complement, read only |
| 0x20 to 0x3F | PUMP | 4:0 | table | pump scale s for band 0 to 31, reset to model/pump_table.json |

Writes of BAND and ALPHA act at the next calibration. The trim registers drive the duty_i, duty_q and skew_q outputs directly. The trim controller of the corrector is not built yet and will write them.

In the loop decks the d_cosim wrapper (logic/loop_logic.sv) has no register port, and blequa_logic's n output has no deck node there: the deck's counter takes its preset from the tie cells that write N. It writes N on every change of its n inputs, the first edge after reset included, and BAND with bit 8 clear on every change of its start band inputs.
