# THD at 200 kHz, trial 2: NMOS cascode bias drop at 420 um

Trial 1 left an own HD2 of 0.14 % on the XN output of each large-swing OTA at fast. This
trial lengthens XRBN of bota further, from 310 to 420 um, to see how much of it the drain
room still governs. Run on the cell files with their estimated wire loads.

| Command | Run folder |
| --- | --- |
| `python3 tools/thd_breakdown.py --corner fast --code 2 --cells build/repairs/t2/cells --folder build/repairs/t2/bd` | build/repairs/t2 |

The figures are compared below.

| Figure | Trial 1 (380 um) | This trial (420 um) |
| --- | --- | --- |
| Channel THD at fast, code 2 | 0.3457 % | 0.2945 % |
| XNA at fast, code 2, Vds / Vdsat | 0.311 / 0.198 V | 0.356 / 0.197 V |
| XNAC at slow, code 27, Vds / Vdsat | 0.319 / 0.169 V | 0.220 / 0.170 V |

Result: not taken. The THD gains only 0.05 % more, and the cascode XNAC at slow keeps 50 mV
of drain room at code 27, less at code 31, which the 20 uA swing would use up. The
remaining HD2 is no longer set by the mirror's drain room.
