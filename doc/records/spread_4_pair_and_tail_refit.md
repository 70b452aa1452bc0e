# f-3dB spread, attempt 4: OTA pair at twice the area with the tail copies, capacitors refitted

Attempt 3 met the row on the capacitors of the delay-cut attempt, but the same tail copies
gave 0.590 % once both sections had been refitted on 24 and 16 units of the Q = 1.31 array
(commit c4362f3 with the tail change of attempt 3). That refit had flattened the passband,
and the f-3dB of a flatter response moves further for the same Q error between the
sections. The OTA input pair and its triode degeneration, the largest group in the breakdown
of the release 2 cells (80.7 % of the variance), were then taken to twice their area at the
same W/L as in attempt 1, with the tail copies of attempt 3 kept. The capacitors of both
sections were refitted with the new pair in place, because its gate capacitance sits on the
integrating nodes, and the Q = 1.31 section was redrawn with the new devices and unit.

| Device | Release 2 | This attempt |
| --- | --- | --- |
| XM1, XM2 | 64/1 um, ng = 4 | 90.4/1.41 um, ng = 4 |
| XM3, XM4 | 22/1 um, ng = 1 | 31/1.41 um, ng = 1 |
| XMT, XMTA, XMTB | 36/4.5 um, ng = 4 | 72/9 um, ng = 4 |
| XMB, XMB2 | 7.26/4.5 and 3.78/4.5 um | 14.52/9 and 7.56/9 um |

The capacitor fit was `python3 tools/channel_fit.py --cells cells --section-netlist
build/extract/biquad_hq.spice --case tt --case slow/26 --case fast/3 --case cold/17@1.27
--case slow:res=bcs,cap=bcs/17@0.3 --case fast:res=wcs,cap=wcs/10@0.3 --tie biquad_hq
--evaluations 10 -j 3 --out build/fit8`. Its result left the passband at slow on the row's
limit once the trim moved that corner to code 27. The capacitors were then moved by a small
step (unit sides of the Q = 0.54 section -0.20 and +0.03 um, of the Q = 1.31 section
-0.02 um) in the direction in which two earlier fits with cold weighted 1 and 1.6 (run
folders build/fit6 and build/fit7) had traded the passband at slow against the 2 x shape at
cold. The final values are C1 and C2 of the Q = 0.54 section on 2 units of 50.03 um and
6 units of 71.28 um, and the Q = 1.31 section on 24 and 16 units of 27.00 um.

Each figure below comes from `signoff sim signoff/bbf.toml ac --corner tt --samples 40 -j 3`
or `signoff sim signoff/bbf.toml trim --corner CORNER`, with the Q = 1.31 section extracted
and the other cells as schematics.

| Cells | Run folder | f-3dB spread, 40 samples | Passband peak at tt |
| --- | --- | --- | --- |
| release 2 (commit b5fd37c) | build/spread_base | 0.637 % | 0.172 dB |
| refit on 24 and 16 units (commit c4362f3) | sign-off run of that commit | 0.608 % | 0.027 dB |
| the same with the tail copies of attempt 3 | build/t9_ac | 0.590 % | 0.027 dB |
| pair and tail copies, before the refit | build/t10_ac | 0.446 % | 0.339 dB |
| pair and tail copies, refitted | build/t12_ac | 0.427 % | 0.017 dB |

The trim bench on the last cells (run folders build/t12_CORNER) read as follows.

| Row | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| Chosen code | 12 | 27 | 2 | 17 |
| Passband, largest deviation 0.1 to 0.9 x f-3dB (dB) | 0.394 | 0.481 | 0.370 | -0.323 |
| Shape at 2 x f-3dB (dB) | 0.089 | -0.556 | 0.671 | 0.928 |
| Shape at 4 x f-3dB (dB) | -0.421 | -1.366 | 0.648 | 0.966 |
| Attenuation at 8 MHz (dB) | 48.6 | 49.4 | 47.7 | 47.2 |

The OTA's wire estimates of TA, TB and PG were set from the new extraction after these runs
(commit 1777b09), and the sign-off run of the release includes them.

Result: the row f3db_spread_iq is met at 0.427 % against 0.5 %, and the passband and 2 x
shape rows hold at every corner. This change was taken. `signoff run signoff/bbf.toml` on
commit 1777b09 read the same 0.427 % and met every other row but the 4 x shape row, which
stays out of reach. It read a THD of 0.9998 % at fast, code 2, against 0.774 % before,
because the longer pair moved the triode's third-order cancellation (failure note "Longer
OTA pair lost its third-order cancellation"), so that row is met with no margin.
