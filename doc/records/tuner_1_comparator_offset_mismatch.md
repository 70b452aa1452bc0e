# Tuner comparator, offset after auto-zero under mismatch

The comparator of tune_sense is auto-zeroed during the reference, so its residual offset
comes from the charge that the auto-zero switches inject when they open and from the drift
of the stored levels during the search. The budget is 0.3 mV at the comparator input,
against a reference half step of about 100 mV on R_S.

## 1. Bench

The block deck `benches/block/tune_sense_offset.sp` auto-zeroes two sense paths at a
sense current of 10.25 uA and opens AZ at 6 us. At 6.5 us each sense current steps down by
0.1 uA (1 mV on R_S). Path a then ramps up by 0.2 uA in 20 us with CLR low from 7 us, and
path b waits 35 us and ramps in the same way from 41 us. The offset is the drop on R_S
where DEC rises, less the drop stored at the end of the auto-zero. Path a reads about
11 us and path b about 45 us after AZ opened.

The committed deck started the ramp at the stored level itself. A threshold below that
level then set the latch as soon as CLR fell, and the deck read the drop at that instant,
so any negative offset read as about zero. On nominal devices and the committed cell it
gave 0.0003 mV at tt, where the sweep from below gives -0.011 mV. The sweep now starts
1 mV below the stored level, and the deck prints `set_before_ramp`, which counts the paths
whose latch was already set before the ramp began. It was 0 in every run below.

The mismatch samples of section 3 ran on a first version of the new deck, in which path b
waited its 35 us at the stored level and stepped down only at 40.5 us. In three runs of
forty the decision stage of path b oscillated there, with its input at the threshold and
CLR high (SET swinging rail to rail, 30 rises in 1 us in tt seed 9), and the time step
collapsed. Path b now waits 1 mV below the stored level. Path a is the same in both
versions.

## 2. Nominal devices

The figures below come from
`python3 tools/blocksim.py benches/block/tune_sense_offset.sp --corner C` on the present
deck.

| Figure | tt | cold |
| --- | --- | --- |
| offset_mv, path a | -0.0183 | -0.0044 |
| offset_after_35us_mv, path b | -0.0183 | -0.0041 |
| hold_drift_uv | 0 | 0.3 |

The committed deck read 0.0231 mV and 0.0291 mV at cold on the committed cell
(build/analog/off_final.out).

## 3. Mismatch samples

Each seed ran
`python3 tools/blocksim.py benches/block/tune_sense_offset.sp --corner C --mismatch --seed N`
for N = 1 to 20, each bounded to 300 s. Under mismatch paths a and b are two instances
with their own draws, so each seed gives two independent samples of the comparator. Their
difference is no hold drift, so only the nominal drift above stands for that.

The samples ran on tune_sense_core with the pull-down XNGO of the record on the tuner's
supply current before the first run, but before XO4O and XSNO were added. Those two
devices are off while EN is high, but each added device shifts the draws of the devices
after it, so the same seed on the present cell gives another sample.

Three runs did not finish within 300 s: tt seed 9, cold seeds 5 and 16. For these seeds
path a was read from a copy of the run's deck with path b's instance, sources and loads
removed and its bias left in place, so the draws of path a stay those of the full deck
(seed 1 reads -0.0479 mV at tt and -0.0173 mV at cold this way, against -0.0480 and
-0.0183 mV from the full deck). Path b of these seeds is not read in the table.

The table below gives the offset of every sample in mV.

| Seed | tt, path a | tt, path b | cold, path a | cold, path b |
| --- | --- | --- | --- | --- |
| 1 | -0.0480 | -0.0514 | -0.0183 | -0.0279 |
| 2 | +0.1302 | -0.0916 | +0.1034 | -0.0488 |
| 3 | +0.0162 | -0.0025 | +0.0214 | +0.0062 |
| 4 | +0.0846 | -0.0347 | +0.0639 | +0.0012 |
| 5 | -0.0160 | +0.0301 | +0.0003 | not read |
| 6 | +0.0286 | -0.0259 | +0.0310 | -0.0037 |
| 7 | -0.1594 | +0.0032 | -0.0866 | +0.0090 |
| 8 | -0.0140 | +0.0621 | +0.0097 | +0.0453 |
| 9 | -0.0470 | not read | -0.0176 | +0.0314 |
| 10 | -0.0798 | -0.0841 | -0.0404 | -0.0436 |
| 11 | -0.0431 | -0.0267 | -0.0181 | -0.0029 |
| 12 | -0.0082 | -0.0593 | -0.0049 | -0.0326 |
| 13 | +0.0449 | +0.0344 | +0.0367 | +0.0304 |
| 14 | -0.0783 | +0.0363 | -0.0396 | +0.0222 |
| 15 | -0.0922 | +0.0269 | -0.0457 | +0.0259 |
| 16 | -0.0115 | -0.0015 | -0.0073 | not read |
| 17 | -0.0710 | +0.0266 | -0.0350 | +0.0118 |
| 18 | +0.0113 | -0.0412 | +0.0217 | -0.0149 |
| 19 | -0.0657 | -0.0405 | -0.0393 | -0.0129 |
| 20 | -0.0452 | +0.0374 | -0.0175 | +0.0309 |

The statistics below cover the samples read.

| Corner, path | Samples | Mean (mV) | Sigma (mV) | Worst (mV) | Mean - 3 sigma, + 3 sigma (mV) |
| --- | --- | --- | --- | --- | --- |
| tt, a, 11 us after AZ | 20 | -0.0232 | 0.0655 | -0.1594 | -0.220, +0.173 |
| tt, b, 45 us after AZ | 19 | -0.0107 | 0.0444 | -0.0916 | -0.144, +0.123 |
| cold, a, 11 us after AZ | 20 | -0.0041 | 0.0427 | +0.1034 | -0.132, +0.124 |
| cold, b, 45 us after AZ | 18 | +0.0015 | 0.0275 | -0.0488 | -0.081, +0.084 |

The worst sample, -0.159 mV at tt (seed 7, path a), uses 53 % of the 0.3 mV budget, and
the widest mean +- 3 sigma, -0.220 to +0.173 mV at tt on path a, stays within it.

The present deck and cell ran at a few seeds, including those that stalled, each within
300 s. The table below gives their offsets in mV. They are other samples than those of the
table above, because the cell has two more devices.

| Corner, seed | Path a | Path b |
| --- | --- | --- |
| tt, 1 | -0.0484 | -0.1001 |
| tt, 2 | +0.1220 | -0.1010 |
| tt, 3 | +0.0199 | +0.0123 |
| tt, 4 | +0.0870 | +0.0490 |
| tt, 9 | -0.0464 | +0.0076 |
| cold, 1 | -0.0191 | -0.0433 |
| cold, 5 | +0.0015 | -0.0189 |
| cold, 16 | -0.0092 | -0.0065 |

## 4. Oscillation at the threshold

The decision stage has no hysteresis, so with its input held at the threshold it can
oscillate, as path b did in three of forty draws. During a window (CLR low) the first
swing sets the latch, which is the reading expected of an input at the threshold. With
CLR high it costs current and a slow simulation, and the search never holds the input
there for long, because the sense node carries the 2 MHz output.
