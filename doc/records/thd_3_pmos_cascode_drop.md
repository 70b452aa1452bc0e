# THD at 200 kHz, trial 3: PMOS cascode bias drop

The PMOS loads of the OTA (XP1, XP2 and their copies) have as little drain room at fast and
code 2 as the NMOS mirror diodes (Vds 0.231 V against a Vdsat of 0.170 V). This trial
lengthens XRBP of bota from 332 to 410 um and leaves the NMOS side as released, to find
which mirror carries the second harmonic. Run on the cell files with their estimated wire
loads.

| Command | Run folder |
| --- | --- |
| `python3 tools/thd_breakdown.py --corner fast --code 2 --cells build/repairs/t3/cells --folder build/repairs/t3/bd` | build/repairs/t3 |

The figures are compared below.

| Figure | Release cells | This trial |
| --- | --- | --- |
| Channel THD at fast, code 2 | 1.0180 % | 0.8401 % |
| Own HD2 of the Q = 1.31 section's second OTA, XN output | 0.319 % | 0.270 % |
| XP1 at fast, code 2, Vds / Vdsat | 0.231 / 0.170 V | 0.316 / 0.169 V |
| XP1C at slow, code 27, Vds / Vdsat | 0.594 / 0.202 V | 0.402 / 0.204 V |

Result: not taken. The PMOS side carries a small part of the second harmonic, and the NMOS
side (trial 1) the most of it, so the PMOS bias was left as released.
