# I channel output admittance seen by the sense node

During a run IOUT_I is steered onto R_S (10 kohm), so the reading depends on what the
channel's output node takes from the sense current. The estimates were 0.45 pF in the
readings model (with the sense cell's switches and comparator capacitor) and 0.3 pF in
the loop bench `tune_loop`.

## 1. Run

The channel ran from cells/bbf.spice with the extracted Q = 1.31 section
(build/extract/biquad_hq.spice, capacitance only) in place of its schematic, the other
cells as schematics, at tt and the default code 12. The mixer network, references and code
drive are those of the channel fixture, and an AC voltage source holds IOUT at VREF in
place of the next stage. The admittance into IOUT is the negative of that source's
current, with C = Im(Y)/(2 pi f) and G = Re(Y). The design run is
build/analog2/cout/cout.py, started as `python3 build/analog2/cout/cout.py tt`, which
builds its cell set with section_cells() of `tools/iq_match.py`. At the operating point
0.085 uA flows from the source into IOUT.

## 2. Result

The table below gives the admittance at the reference frequency, at 1 MHz, at the test
frequency and at its odd harmonics. The 2 MHz row is a point of a linear sweep from 1 to
3 MHz, and the others come from a sweep of 20 points a decade, read between points on a
logarithmic frequency axis.

| Frequency (MHz) | C (fF) | G (uS) |
| --- | --- | --- |
| 0.25 | 375.9 | 0.033 |
| 1.0 | 322.2 | -0.058 |
| 2.0 | 419.7 | -1.790 |
| 6.0 | 450.2 | -0.250 |
| 10.0 | 441.7 | -0.202 |
| 14.0 | 439.9 | -0.352 |

At 2 MHz the output node takes 419.7 fF. Of this, 150 fF is the wire estimate XCWO of
bbf between the section and the pin, and the rest comes from the extracted section. The
sense cell's own switches, wire and comparator capacitor come on top.

The admittance is no plain capacitance near f0. Between 1 and 3 MHz C moves from 307 to
476 fF and G turns negative, to -1.79 uS at 2 MHz, which points to coupling from the
output node back into the section's resonant loop. With R_S alone as the load, the
fundamental's share of the sense current is 1/(1 + Y R_S), whose magnitude is 1.0168 for
this admittance and 0.9984 for a plain 0.45 pF. The two differ by 1.8 %, mostly through G, which a capacitance alone does
not carry.

## 3. Loop bench

`benches/tune_loop.sp` now puts 0.42 pF on the channel's output in cases p and n (case c
keeps 1 pF). The runs of
`signoff sim signoff/bbf.toml tune_loop --corner C --schematic -j 1 --out build/analog2/tune_loop2.C`
gave the figures below on the present cells (`--schematic` because the bench holds no
channel).

| Figure | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| pm_p_deg | 60.6 | 62.8 | 58.2 | 63.0 |
| pm_n_deg | 53.2 | 55.3 | 50.8 | 56.1 |
| pm_c_deg | 62.6 | 64.6 | 60.5 | 65.0 |
| pm_deg, row loop_vref_pm (at least 45) | 53.2 | 55.3 | 50.8 | 56.1 |
| loop_gain_2mhz_n_db | 23.37 | 21.14 | 25.48 | 23.26 |
| vl_offset_n_mv | 0.493 | 0.426 | 0.571 | 0.409 |

The commit that built the tuner gave 52.9 deg for loop_vref_pm at tt with 0.3 pF.
