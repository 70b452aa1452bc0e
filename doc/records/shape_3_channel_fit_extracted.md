# Response shape, attempt 3: capacitors fitted on the channel with the extracted section

The capacitors were fitted again on the magnitude of the whole channel from 0.5 to 4 times
f-3dB, with the extracted Q = 1.31 section in place (`python3 tools/channel_fit.py
--section-netlist EXTRACTED --evaluations 8`, tt, default code, commit 07ac59d), and C1 and C2
of that section were redrawn as 20 and 16 units of one 27.49 um MIM unit. The sign-off run of
`signoff run signoff/bbf.toml` on a clean clone of commit 60ebaf1 reads, at the chosen codes
9, 23, 0 and 12:

| Row | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| Shape at 2 x f-3dB (dB) | 0.80 | 0.28 | 1.12 | 1.03 |
| Shape at 4 x f-3dB (dB) | 0.29 | -1.48 | 1.72 | 1.09 |

Result: met at tt, missed at slow, fast and cold. The fit holds tt, and the block delay moves
with the corner (analysis in the model's shape record).
