# THD at 200 kHz, trial 4: NMOS cascode bias drop at 378 um, drawn

This trial takes trial 1 into the drawn section. XRBN of bota goes from 310 to 378 um
(1 um wide), drawn as nine series segments of 42 um in the OTA's bottom resistor row of
`layout/biquad_hq.tcl` in place of seven of 44.285 um, so the segments stay shorter than
those of the mirror resistors beside them. The layout was rebuilt (`make layout`) and every
run below reads the extracted Q = 1.31 section, with the other cells as schematics.

The harmonic breakdown at fast, code 2 (`doc/thd_breakdown.txt` against
`doc/thd_breakdown_release.txt`, schematic section) shows where the change acts.

| Own HD2 at fast, code 2 (%) | Release cells | This trial |
| --- | --- | --- |
| Q = 0.54 section, second OTA, XP | 0.197 | 0.018 |
| Q = 0.54 section, second OTA, XN | 0.321 | 0.147 |
| Q = 1.31 section, second OTA, XP | 0.204 | 0.022 |
| Q = 1.31 section, second OTA, XN | 0.319 | 0.145 |
| Channel THD | 1.018 | 0.351 |

The sign-off benches were run one corner at a time with
`signoff sim signoff/bbf.toml BENCH --corner CORNER -j 1` (`--samples 40` for ac at tt and
for idle at every corner, `--samples 0` for the nominal idle figures at slow, fast and cold). The release figures are those of the README
and the datasheet.

| Row | Limit | tt | slow | fast | cold | Release, worst |
| --- | --- | --- | --- | --- | --- | --- |
| thd_200k (%) | at most 1 | 0.1663 | 0.1258 | 0.3465 | 0.1368 | 0.9998 at fast |
| Chosen code | | 12 | 27 | 2 | 17 | 12, 27, 2, 17 |
| f3db_trimmed (MHz) | 1.84 to 2.16 | 1.9943 | 2.0051 | 1.9813 | 1.9972 | 1.9910 at fast |
| gain_passband (dB) | +-0.5 | -0.0129 | -0.0125 | -0.0134 | -0.0123 | -0.013 |
| atten_8mhz (dB) | at least 35 | 48.65 | 49.43 | 47.74 | 47.23 | 47.2 at cold |
| passband_flat (dB) | +-0.5 | 0.382 | 0.477 | 0.344 | -0.325 | 0.480 at slow |
| response_shape_2x (dB) | +-1 | 0.110 | -0.549 | 0.728 | 0.935 | 0.928 at cold |
| response_shape_4x (dB) | +-1 | -0.384 | -1.356, missed | 0.750 | 0.979 | -1.360 at slow, missed |
| code_step (%) | at most 3 | 2.792 | 2.788 | 2.846 | 2.787 | 2.79 at cold |
| reach_code0 (MHz) | at most 1.90 | 1.508 | 1.199 | 1.875 | 1.399 | 1.886 at fast |
| reach_code31 (MHz) | at least 2.10 | 2.665 | 2.108 | 3.331 | 2.421 | 2.108 at slow |
| stop_code31 (dB) | at most -20 | -24.82 | -24.77 | -25.03 | -23.54 | -23.54 at cold |
| offset_systematic (uA) | +-0.3 | -0.085 | -0.113 | -0.050 | -0.168 | -0.182 at cold |
| supply_current (mA) | at most 2.4 | 1.517 | 1.515 | 1.520 | 1.513 | 1.517 at tt |
| cf_loop_pm (deg) | at least 45 | 59.55 | 62.93 | 54.33 | 60.42 | 54.3 at fast |
| powerup settling (us) | at most 20 | 5.73 | not run | 5.62 | not run | 5.90 at slow |
| powerup_tone (dB) | +-0.5 | -0.014 | not run | -0.009 | not run | -0.023 at slow |
| model_f3db (%) | +-3 | not run | 1.04 | not run | not run | 1.06 at slow |
| model_gain (dB) | +-0.5 | not run | -0.025 | not run | not run | -0.025 at slow |
| offset, mean +- 3 sigma of 40 samples (uA) | +-2.5 | -1.71, +1.46 | -1.56, +1.26 | -1.86, +1.68 | -1.73, +1.33 | -1.53, +1.10 at fast |

At tt the ac bench gave an f-3dB of 1.9943 MHz at code 12, a passband peak of 0.011 dB and
an f-3dB spread of 0.443 % over 40 samples (f3db_spread_iq, at most 0.5 %). The idle bench
gave an offset of -1.706 to +1.456 uA (mean +- 3 sigma of 40 samples, at most +-2.5 uA).
Both figures are wider than the release's 0.427 % and -1.41 to +0.96 uA, and so are the
offsets at fast and cold. A paired run on
the same seeds separates the change from the draw: 20 seeds at tt, code 12, with
`bbf/channel.py` idle on the release cells and on these cells (schematic section, corner
header of `bbf/sim.py`, run folder build/repairs/idle_pair) moved every sample's offset by
+0.030 to +0.051 uA and left its sigma at 0.395 uA on both cell sets. The
same 20 seeds on a fine sweep (400 points a decade) moved every sample's f-3dB by -0.09 to
-0.19 % and gave a spread of 0.294 % on the release cells against 0.276 % on these
(run folder build/repairs/ac_pair). The sign-off samples cannot be paired in this way,
because each sample draws its mismatch device by device in netlist order, and the
extracted section now holds nine segments of XRBN in each OTA in place of seven. Splitting
XRBN into nine instances on the schematic alone moved the offset of seed 1 from -0.04 to
+0.90 uA (run folder build/repairs/seg_draw), so the 40 sign-off samples of this change
are a new draw, not the release's draw moved by the change.

The drawn section alone, `signoff run signoff/biquad_hq.toml`, ended SIGNOFF PASS with a
section gain of 0.013 to 0.029 dB over the four corners and an area of 0.689 mm2.

THD under mismatch at fast is kept in `doc/thd_mismatch.md`.

The sign-off offsets stay inside +-2.5 uA with at least 0.64 uA to spare, but their sigma
(0.53 uA at tt, 0.59 uA at fast) is above the release's. Local runs with the extracted
section of each release on seeds 1 to 20 (run folder build/repairs/idle_xpair) gave a
sigma of 0.344 uA on the release and 0.493 uA on this change. These two draws are not
paired, and the schematic pairs above show no change of sigma, so the difference is read as
the draw. It was not resolved further.

Result: taken. The THD at fast falls from 0.9998 to 0.347 % and stays at or below 0.17 %
at the other corners. Every row that was met stays met, and the 4 x shape row at slow
misses by the same amount as before. Not run on this change: powerup at slow and cold,
the model bench at tt, fast and cold, and an f-3dB spread run in pairs on the extracted
section.
