# f-3dB spread, attempt 2: OTA tail copies at twice the area

The OTA tail copies (XMT, XMTA and XMTB of bota) set the current of each half of the input
pair, so their mismatch moves gm and f0. They hold 18.5 % of the f-3dB variance of the
release 2 cells (section 5 of the spread breakdown), and they sit off the signal path. This
attempt draws them at twice the area and the same W/L, so the current is unchanged. The
cascode bias copies XMB and XMB2 on the same gate were drawn at the new length with their
W/L kept, because a tail mirror lengthened alone once starved the cascode bias. The drawn
Q = 1.31 section was rebuilt with the same sizes (`make layout`).

The sizes are listed below.

| Device | Release 2 | This attempt |
| --- | --- | --- |
| XMT, XMTA, XMTB | 36/4.5 um, ng = 4 | 50.8/6.35 um, ng = 4 |
| XMB | 7.26/4.5 um | 10.25/6.35 um |
| XMB2 | 3.78/4.5 um | 5.33/6.35 um |

Both columns come from `signoff sim signoff/bbf.toml ac --corner tt --samples 40 -j 2` with
the Q = 1.31 section extracted and the other cells as schematics (run folders
build/spread_base and build/spread_2).

| Figure at tt, code 12 | Release 2 | This attempt |
| --- | --- | --- |
| f-3dB spread, sigma over mean of 40 samples | 0.637 % | 0.505 % |
| f-3dB, nominal devices | 1.9999 MHz | 2.0007 MHz |
| Passband peak, nominal devices | 0.172 dB | 0.173 dB |

Result: the row f3db_spread_iq is missed by 0.005 % (0.505 % against 0.5 %). The response
is unchanged, so the tail copies can grow further without a refit. The other rows were not
run on this attempt.
