# Response shape, attempt 4: integrator delay cut at its source, capacitors refitted over the corners

The first three attempts fitted the capacitors against about 13 ns of excess delay in each
integrator, which moves with the corner. This attempt takes the delay out where it arises.
In the OTA a lead capacitor sits across the degeneration resistor of every PMOS copy and of
both NMOS mirror outputs, so each zero lands on its mirror pole with the same resistor in
both, and a MIM across the pair's triode degeneration (TA to TB) takes the delay of the diode
nodes, with a zero that follows 1/gm over the code. In the follower, the mirror's
degeneration went down to 3.8 kohm, its cascode gates follow the mirror input through a PMOS
source follower, and a lead capacitor across each output's degeneration cancels the mirror
input pole. The
capacitors of both sections were then fitted on the channel's magnitude from 0.1 to 4 times
f-3dB with tt, slow, fast and cold at their chosen codes and the two crossed passive cases
at a weight of 0.3 in one residual (`tools/channel_fit.py` with the extracted section and
`--tie biquad_hq`), and the Q = 1.31 section was redrawn on 24 and 15 units of 27.66 um.

The integrator delay from `python3 tools/delays.py --record` (schematic runs, code 12, kept in
the delay record) fell as below.

| Integrator | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| Q = 0.54 section, release 1 (ns) | 12.90 | 14.73 | 11.51 | 12.76 |
| Q = 0.54 section, this attempt (ns) | 5.08 | 5.73 | 4.74 | 4.00 |
| Q = 1.31 section, release 1 (ns) | 13.98 | 15.96 | 12.49 | 13.81 |
| Q = 1.31 section, this attempt (ns) | 6.05 | 6.87 | 5.58 | 4.93 |

`signoff run signoff/bbf.toml` on commit b5fd37c (extracted Q = 1.31 section, run folder
build/signoff/bbf) chose codes 12, 26, 3 and 17 at tt, slow, fast and cold, and read:

| Row | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| Passband, largest deviation 0.1 to 0.9 x f-3dB (dB) | 0.539 | 0.651 | 0.482 | -0.247 |
| Shape at 2 x f-3dB (dB) | 0.112 | -0.554 | 0.696 | 0.851 |
| Shape at 4 x f-3dB (dB) | -0.353 | -1.384 | 0.805 | 0.921 |
| Attenuation at 8 MHz (dB) | 48.5 | 49.6 | 47.0 | 47.0 |

Result: the 2x row is met at every corner and the 4x row at tt, fast and cold. The 4x row
misses at slow and the passband misses at tt and slow by up to 0.15 dB. What is left is the
delay's spread over the corners (6.87 ns at slow against 4.93 ns at cold in the Q = 1.31
section), which one set of capacitors cannot follow: the 4x figure spans 2.3 dB from slow to
cold, against the 2 dB that the row allows.

## Refit on 24 and 16 units

A further fit with the same cases at the chosen codes (`tools/channel_fit.py ... --out
build/fit5`) still left the passband 0.51 dB above the prototype at slow and a ripple of
-0.27 dB at 0.4 times and +0.39 dB at 0.8 times f-3dB at tt, because the tie holds the
Q = 1.31 section's ratio at its unit count. C2 of that section went up to 16 units (four
rows of units), and the fit was run with cold weighted 1 and 1.6 (build/fit6, build/fit7).
The two fits trade the passband at slow against the 2 x shape at cold, and the 4 x figure at
slow against that at cold:

| Fit | Passband at slow (dB) | Shape at 2 x, cold (dB) | Shape at 4 x, slow (dB) | Shape at 4 x, cold (dB) |
| --- | --- | --- | --- | --- |
| build/fit6, cold weight 1 | 0.460 | 1.061 | -1.478 | 0.942 |
| build/fit7, cold weight 1.6 | 0.525 | 0.891 | -1.791 | 0.628 |

With the larger OTA pair of the spread record's fourth attempt, the capacitors were fitted
again (build/fit8) and set between the two, which meets the passband and the 2 x rows at
every corner. The 4 x figure on those cells reads -1.366, +0.966, -0.421 and +0.648 dB at
slow, cold, tt and fast (trim bench, build/t12_CORNER): 2.33 dB from slow to cold, which one
set of capacitors cannot bring inside the row's 2 dB.
