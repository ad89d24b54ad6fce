# Printed value split by an ngspice note

With the pump's two-stage follower (55355ec) the model bench and the loop bench stopped at fast with "the deck printed no dn_22". The line read `value dn_22 = -6.32264E-05Note: Starting dynamic gmin stepping`. ngspice's stdout was block-buffered into the log while its notes on stderr were not, so a note could land inside a printed line wherever a buffer boundary fell, and the line-anchored reader missed the value.

Every bench deck now runs ngspice under `stdbuf -oL` (model_bench.ngspice, used by the model bench's decks and the loop runs), so each printed line is written whole. The reader also takes a number that a note follows on the same line, with a test, and still refuses a garbled number.
