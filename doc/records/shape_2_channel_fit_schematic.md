# Response shape, attempt 2: capacitors fitted on the whole channel, schematic

The capacitors were fitted on the magnitude of the whole channel from 0.5 to 4 times f-3dB,
with f-3dB held at 2 MHz at the default code (`python3 tools/channel_fit.py`, tt, schematic
cells), and the rows response_shape_2x and response_shape_4x were added in commit 5b610b5.
They stood met, with no pending row, through the landings up to commit c05b5bf, where the
Q = 1.31 section still ran as its schematic. Once it ran as its extracted layout (commit
07ac59d), its inner nets carried 60 to 220 fF of wiring each, 5 to 20 times the estimates
(failure record 18). The loop delay rose and moved with the corner, and the shape left the
rows at slow, fast and cold.

Result: met on the schematic section, lost with the extracted wiring.
