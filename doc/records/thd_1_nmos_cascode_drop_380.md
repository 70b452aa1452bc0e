# THD at 200 kHz, trial 1: NMOS cascode bias drop at 380 um

The harmonic breakdown of the release cells (`doc/thd_breakdown_release.txt`) puts the
distortion of the channel in the second harmonic of the two OTAs that drive the large
integrating nodes (Z2 of each section, about 86 mV peak at fast), and mostly on their XN
outputs. The operating point of the OTA at fast and code 2 shows why. Its NMOS mirror
diodes XNA and XNB sit at Vds = 0.232 V against a Vdsat of 0.199 V, and its PMOS loads at
0.231 V against 0.170 V. The cascode bias drop on XRBN follows the tail current in
proportion, while Vdsat follows it more slowly, so the drain room is least at the lowest
chosen code. With 20 uA of output each half of the pair swings by about 42 % of its tail,
and the diode enters triode at the current peak. The diode and its copy then stop tracking,
because their drains are held by cascodes at different drain voltages (GA and XN).

This trial lengthens XRBN of bota from 310 to 380 um (1 um wide), which raises the NMOS
cascode gates and so the drain room of XNA, XNB and their copies. Nothing else changes. Run on the cell files
with their estimated wire loads (schematic Q = 1.31 section), with the breakdown tool.

| Command | Run folder |
| --- | --- |
| `python3 tools/thd_breakdown.py --corner CORNER --code CODE --cells build/repairs/t1/cells --folder build/repairs/t1/bd` | build/repairs/t1 |

The channel THD at each corner's chosen code is given below, against the release cells in
the same tool.

| Corner, code | Release cells (%) | This trial (%) |
| --- | --- | --- |
| tt, 12 | 0.1867 | 0.1667 |
| slow, 27 | not run | 0.1267 |
| fast, 2 | 1.0180 | 0.3457 |
| cold, 17 | not run | 0.1380 |

The drain room of the mirror and of its cascode, from operating points of the channel
(OTA of the second integrator of the Q = 1.31 section), is listed below.

| Device, corner and code | Release Vds / Vdsat (V) | This trial Vds / Vdsat (V) |
| --- | --- | --- |
| XNA, fast, 2 | 0.232 / 0.199 | 0.311 / 0.198 |
| XNAC, slow, 27 | 0.496 / 0.168 | 0.319 / 0.169 |

Result: the THD at fast falls from 1.02 to 0.35 %, and the cascode keeps 0.15 V of room at
slow. The length was then set to 378 um, which divides into nine 42 um segments in the
drawn resistor row (trial 4).
