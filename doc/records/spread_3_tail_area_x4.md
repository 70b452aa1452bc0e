# f-3dB spread, attempt 3: OTA tail copies at four times the area

Attempt 2 left the row 0.005 % short with the response unchanged, so this attempt takes the
OTA tail copies (XMT, XMTA and XMTB of bota) to four times their release 2 area at the same
W/L and current. The cascode bias copies XMB and XMB2 were drawn at the new length with their
W/L kept, as in attempt 2. The OTA input pair, which carries the largest group, is left as
it was, because a larger pair raised the passband peak in attempt 1. The drawn Q = 1.31
section was rebuilt with the same sizes (`make layout`). The OTA cell grows from 348 to 359 um
in height, inside the follower's 419 um, so the section keeps its 1669 by 439 um outline.

The sizes are listed below.

| Device | Release 2 | This attempt |
| --- | --- | --- |
| XMT, XMTA, XMTB | 36/4.5 um, ng = 4 | 72/9 um, ng = 4 |
| XMB | 7.26/4.5 um | 14.52/9 um |
| XMB2 | 3.78/4.5 um | 7.56/9 um |

The figures of this attempt come from the runs below, each with the Q = 1.31 section
extracted and the other cells as schematics.

| Rows | Command | Run folder |
| --- | --- | --- |
| f3db_spread_iq, f3db_default, passband_peak | `signoff sim signoff/bbf.toml ac --corner tt --samples 40 -j 2` | build/spread_3 |
| offset, offset_systematic, supply_current | `signoff sim signoff/bbf.toml idle --corner tt --samples 40 -j 2` | build/spread_3_idle |
| cf_loop_pm | `signoff sim signoff/bbf.toml loop --corner tt --samples 0 -j 2` | build/spread_3_loop |
| trim rows | `signoff sim signoff/bbf.toml idle loop trim --corner tt --samples 40 -j 2` | build/spread_3_rows |

The last run was stopped while it drew the loop bench's 40 samples, after its trim bench
had finished, so its trim figures are read from the bench's own log
(build/spread_3_rows/spec/trim/tt/command.log). The release 2 figures of the ac bench come
from the same command as above (run folder build/spread_base), and its trim figures from the
sign-off run on commit b5fd37c as given in the record of shape attempt 4. The idle and loop
benches were not run on the release 2 cells.

The rows at tt are compared below.

| Row at tt | Limit | Release 2 | This attempt |
| --- | --- | --- | --- |
| f3db_spread_iq, sigma over mean of 40 samples | at most 0.5 % | 0.637 % | 0.483 % |
| f3db_default, code 12 | 1.8 to 2.2 MHz | 1.9999 MHz | 2.0010 MHz |
| passband_peak | at most 0.5 dB | 0.172 dB | 0.172 dB |
| offset, mean +- 3 sigma of 40 samples | +-2.5 uA | not run | -1.40 to +1.01 uA |
| offset_systematic, nominal devices | +-0.3 uA | not run | -0.128 uA |
| supply_current | at most 2.4 mA (2.04 mA with 15 % margin) | not run | 1.517 mA |
| cf_loop_pm | at least 45 deg | not run | 59.9 deg |
| trim code at tt | | 12 | 12 |
| f3db_trimmed | 1.84 to 2.16 MHz | not given | 2.0009 MHz |
| gain_passband | +-0.5 dB | not given | -0.011 dB |
| atten_8mhz | at least 35 dB | 48.5 dB | 48.5 dB |
| passband_flat | +-0.5 dB | 0.539 dB | 0.540 dB |
| response_shape_2x | +-1 dB | 0.112 dB | 0.112 dB |
| response_shape_4x | +-1 dB | -0.353 dB | -0.367 dB |

Result: the row f3db_spread_iq is met at 0.483 % against 0.5 %, with 3.4 % of the limit to
spare. Every other row run at tt is met except passband_flat, which misses by 0.040 dB as
it did on the release 2 cells. The response is unchanged to 0.014 dB. This change was taken.
Not run on it: the other corners, the codes, thd and powerup benches, DRC and LVS of the
section, and a spread run with another seed.
