# f-3dB spread, attempt 1: OTA pair and triode degeneration at twice the area

The breakdown of the release 2 cells (section 5 of the spread breakdown) puts 80.7 % of the
f-3dB variance in the OTA input pair and its triode degeneration (XM1 to XM4 of bota), whose
gates were 64 and 22 um2. This attempt draws all four at twice the area and the same W/L,
so their threshold, mobility and length draws fall by the square root of two. The pair and
the triode keep one length, because the HD3 cancellation and the gm law rest on equal device
laws. The drawn Q = 1.31 section was rebuilt with the same sizes (`make layout`).

The sizes are listed below.

| Device | Release 2 | This attempt |
| --- | --- | --- |
| XM1, XM2 | 64/1 um, ng = 4 | 90.4/1.41 um, ng = 4 |
| XM3, XM4 | 22/1 um, ng = 1 | 31/1.41 um, ng = 1 |

Both columns come from `signoff sim signoff/bbf.toml ac --corner tt --samples 40 -j 2` with
the Q = 1.31 section extracted and the other cells as schematics (run folders
build/spread_base and build/spread_1).

| Figure at tt, code 12 | Release 2 | This attempt |
| --- | --- | --- |
| f-3dB spread, sigma over mean of 40 samples | 0.637 % | 0.431 % |
| f-3dB, nominal devices | 1.9999 MHz | 2.0212 MHz |
| Passband peak, nominal devices | 0.172 dB | 0.492 dB |
| Passband peak, highest of 40 samples | 0.264 dB | 0.594 dB |

Result: the row f3db_spread_iq is met (0.431 % against 0.5 %), but the passband peak rises
from 0.17 to 0.49 dB at tt, 8 mdB inside its row, because the larger pair adds gate and
junction capacitance at the follower's Z node and at the degeneration nodes TA and TB. The
other rows were not run on this attempt, and it was not taken.
