# Tuner supply current before the first run

A transient of the tuner's cells from both supplies at zero gave 48 to 65 uA from VDD 2 to
4 us after the supply ramp, before the first run, against 10.7 to 14.7 uA after DONE. That
transient drove bbf_tune with a stand-in for tune_sar (piecewise-linear outputs of one run)
and an ideal fourth-order channel, and it wired CODE_IN2 and CODE_IN3 to a node named `1`
that nothing drives.

## 1. Cause

Before the first run AUTO is high, BUSY low and TUNED low, so the code mux of tune_hold
passes CODE_IN to TCODE. The undriven node settled at 1.96 V at tt, and it reached the
mux's buffer inverters of bits 2 and 3 (XB1P and XB1N of tune_hold_mux), which conducted
from VDD to VSS. Once DONE rises the mux selects the register, so the current vanished
after the run. The fault lies in that deck, not in a cell, because CODE_IN is an input
that the receiver drives to VDD levels.

The same deck was run on the committed cells with a VDD ammeter on each cell (copies in
the run folder build/analog2/repro, corner header of `tools/blocksim.py`, tt), once as it
was and once with CODE_IN2 and CODE_IN3 tied to VDD. The table below gives the mean VDD
current of each cell from 12 to 14 us, 2 to 4 us after the 10 us ramp, in uA.

| Cell | CODE_IN2, 3 undriven | CODE_IN2, 3 tied to VDD |
| --- | --- | --- |
| tune_hold | 44.21 | 0.0012 |
| tune_por | 6.315 | 6.315 |
| lvl_up, 13 instances | 1.269 | 1.269 |
| tune_sense | 0.497 | 0.496 |
| tune_inj | 0.0004 | 0.0004 |
| lvl_down, 2 instances | 0.000003 | 0.000003 |
| Tuner, from VDD | 52.29 | 8.08 |

## 2. Comparator nodes left floating

The ammeters showed a second, smaller fault. While EN is low, tune_sense turns off the
mirror that feeds its local diode, but nothing held the diode's line NG, so NG kept its
charge and the comparator's tails went on drawing current after each run. After the run of
the tied deck, with EN falling at 32.25 us, tune_sense drew 49.6 uA at 0.25 us, 8.06 uA at
1.75 us and 3.17 uA at 3.75 us at tt, with NG decaying from 0.655 V through the diode
alone. The figure after DONE (12.5 uA at tt from 34 to 36 us) held 4.9 uA of it. NG also
floated up to 0.45 V during the supply ramp and drew about 1 uA in the first microseconds.

An inverter on EN (XENP, XENN) and a pull-down XNGO now hold NG at VSS while EN is low.
From VSS, NG reaches 98 % of its level 2.1 us after EN rises at tt and 2.6 us at slow,
and AZ opens 10 us after EN. With the tails off, the decision stage's output O4 and the
node SN1 behind it floated in turn, and SN1 settled at 2.5 V at slow, where its inverter
drew 0.85 uA before the run. XO4O now holds O4 at VDD and XSNO holds SN1 at VSS while EN
is low, so SET stays low.

The table below gives the tuner's VDD current in the deck of section 1, from 12 to 14 us
(before the run) and from 34 to 36 us (1.75 to 3.75 us after DONE), in uA. The committed
cells with CODE_IN2 and CODE_IN3 undriven are the runs that gave the first figures
(build/analog/top20CORNER.out), and the fixed cells run with CODE_IN tied.

| Case | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| committed cells, CODE_IN undriven, before the run | 51.96 | 48.07 | 65.14 | 52.85 |
| committed cells, CODE_IN undriven, after DONE | 12.50 | 11.36 | 14.68 | 10.69 |
| fixed cells, CODE_IN tied, before the run | 7.589 | 5.564 | 10.333 | 6.234 |
| fixed cells, CODE_IN tied, after DONE | 7.590 | 5.566 | 10.334 | 6.236 |

## 3. Reset state at the corners

A deck of the tuner's analog cells alone (build/analog2/startup/startup.sp) ramps both
supplies from zero in 5 us, with tune_sar's outputs held as after reset (CLR high, the
rest low), CODE_IN tied to rails through 1 kohm, AUTO high and IBIAS from its own bench
source. It ran with `python3 tools/blocksim.py build/analog2/startup/startup.sp --corner C`
on the fixed cells. The table below gives the mean VDD current of each cell from 7 to
9 us, 2 to 4 us after the ramp, in uA.

| Cell | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| tune_por | 6.315 | 4.803 | 8.287 | 5.224 |
| lvl_up, 13 instances | 1.269 | 0.755 | 2.041 | 1.006 |
| tune_sense | 0.004 | 0.005 | 0.003 | 0.003 |
| tune_hold | 0.0012 | 0.0012 | 0.0014 | 0.0011 |
| tune_inj | 0.0004 | 0.0005 | 0.0004 | 0.0003 |
| lvl_down, 2 instances | 0.000003 | 0.000003 | 0.000004 | 0.000003 |
| Tuner, from VDD | 7.59 | 5.56 | 10.33 | 6.24 |

The totals moved by less than 0.003 uA from 9 to 12 us and from 17 to 20 us. The divider
of tune_por (720 kohm) and the long PMOS of the 13 level shifters account for all of it,
so the tuner's idle current is its steady state, with no start-up of a bias loop behind
it. Before the fixes tune_sense drew 1.07 uA at tt and 0.03 uA at slow in the same window.

## 4. Block deck

`python3 tools/blocksim.py benches/block/tune_sense.sp --corner C` on the fixed cell gave
the decisions, VL swing and current below. The supply current with EN low is read 1 to
2 us after EN falls, with the 10 uA of IBIAS removed, so it holds tune_por's divider. The
row before the fixes comes from the same deck on the committed cell
(build/analog/sense_final.out).

| Figure | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| dec_above | 1 | 1 | 1 | 1 |
| dec_below | 0 | 0 | 0 | 0 |
| vl_pp_mv | 75.64 | 93.39 | 62.06 | 69.92 |
| vl_offset_mv | 0.178 | 0.069 | 0.284 | 0.121 |
| idd_en_high_ua | 138.59 | 133.46 | 144.70 | 135.70 |
| idd_en_low_ua, before the fixes | 16.28 | 16.36 | 17.13 | 14.63 |
| idd_en_low_ua | 6.09 | 4.68 | 7.88 | 5.13 |
