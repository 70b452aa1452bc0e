# bbf datasheet

## 1. Description

bbf is a current-mode fourth-order Butterworth low-pass filter for the baseband of a
direct-conversion receiver on IHP SG13G2. It takes a passive mixer's current at a
low-impedance input held at VREF and returns the filtered current from a high-impedance
output with unity gain. The -3 dB frequency is 2 MHz, set by a static 5-bit code. One
instance serves each of the I and Q channels, and the same code drives both. That code comes
from the companion block bbf_tune, which tunes the I channel itself at power-up and on
request and holds the result on VDD (section 10).

The Q = 1.31 section is drawn. Unless a table says otherwise, the channel's figures come from
its extracted layout (capacitance only) together with the transistor schematics of the other
blocks, whose wire loads are set from that extraction. A Python model built from block runs
at each corner (section 8) gives the dynamic range and is held against the transistors.

## 2. Operation

The filter is two ZC-CFTA biquads in cascade, the Q = 0.54 section first. A ZC-CFTA is a
current follower (cf) that conveys the current entering its low-impedance input F to a
high-impedance output Z, and a transconductor (bota) that turns the voltage on Z into two
equal and opposite output currents. Each section integrates on two grounded MIM capacitors,
C1 on Z1 and C2 on Z2:

    s C1 V1 = Iin - gm1 V1 - gm2 V2,   s C2 V2 = gm1 V1,   Iout = gm2 V2

so that w0 = sqrt(gm1 gm2 / (C1 C2)) and Q = sqrt(C1 gm2 / (C2 gm1)). The follower is
inverting, so the first OTA feeds back from its positive output and passes on from its
negative one, and the second closes the loop from its positive output and delivers the
section's output from its negative one. The DC gain is then +1. This wiring was checked
with ideal stand-ins against the equations above (`benches/block/ideal_biquad.sp`:
gain 0.015 dB at 100 kHz, peak 3.008 dB for Q = 1.3066, where 3.01 dB is due).

The follower is a regulated common-gate stage. A PMOS common-gate device, in its own well,
carries the class-A bias plus the signal from F into a degenerated NMOS mirror whose copies
drive Z and ZC. The mirror's cascode gates follow its input through a PMOS source follower,
so both mirror devices keep their drain room over the signal swing, and a 1.1 pF lead
capacitor across each output's 3.8 kohm degeneration puts a zero on the mirror's input
pole. An error amplifier compares F with VREF and drives the common-gate gate, which keeps
F within a fraction of a millivolt of VREF. The input impedance of the input follower (45
uA) rises as an inductance to 1.18 kohm at 2 MHz (the model's block runs at tt,
`doc/model.md`), because XCCOMP sets the error amplifier's crossover for a stable loop with
a 20 pF mixer. The loop stays stable with 20 pF, but in the whole channel, where the
section's outer loop is closed, a 20 pF mixer brings the input follower's margin below 45
deg at fast. The follower bias is set by place: 45 uA for both followers of the first
section and 30 uA in the second section.

The OTA is an NMOS pair with split tails and two triode devices between its sources,
degenerated PMOS loads, and cascoded mirrors to its two outputs. Lead capacitors take out
the delay of its mirrors. A 0.61 pF capacitor across the degeneration resistor of each PMOS
copy and a 0.31 pF capacitor across that of each NMOS output copy place a zero on the pole
of the diode that feeds the copy, and leave the DC ratio untouched. A 3.1 pF capacitor across
the triode degeneration (TA to TB) takes out the delay of the pair's diode nodes, with a zero
that follows 1/gm over the code and the corner. The pair and its triode are drawn at twice
the area of the first release, and the tail copies at four times, for the f-3dB spread. The
OTA's gm is 256 uS at the default code at tt, and gm follows the tail current with an
exponent of 0.67.

The bias DAC mirrors IBIAS into 27 fixed units plus binary units of 1 to 16 switched by
the code, and copies the sum to the four OTA bias pins through a 16/7 PMOS mirror:
I_IT = 0.816 uA x (27 + code), 31.8 uA at the default code 12. It
also sinks the four fixed follower biases. The ZC copies of the followers (high-pass and
band-pass currents) are unused in this release and return to VDD.

## 3. Ports

The pins of the top cell are listed below.

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| IIN | input | VREF | signal current from the mixer |
| IOUT | output | VREF +- 0.25 V | filtered current, into the next stage |
| VREF | input | VDD/2 | reference, gates only, carries no signal return |
| IBIAS | input | about 1.7 to 1.9 V | 10 uA into the pin |
| CODE0..CODE4 | input | 0 or VDD | tuning code, CODE0 the LSB, default 12 |
| VDD | supply | 3.0 to 3.6 V | |
| VSS | supply | 0 V | |

## 4. Conditions

The corners of the locked limits are used throughout.

| Corner | Process | VDD | Temperature | Resistors, capacitors |
| --- | --- | --- | --- | --- |
| tt | tt | 3.3 V | 27 C | typical |
| slow | ss | 3.0 V | 85 C | worst case |
| fast | ff | 3.6 V | -20 C | best case |
| cold | ss | 3.0 V | -20 C | worst case |

Every sign-off bench drives IIN from a Norton current source in parallel with 5 kohm and
5 pF (a running passive mixer shows its source resistance at DC), and loads the output with
1 pF and 200 ohm. The 5 kohm and the 200 ohm return to a stiff VDD/2 source. Only the VREF
pin is fed from VDD/2 through 1 kohm, and each code pin is driven through 1 kohm.

The mixer and the next stage must return to a low-impedance VDD/2, never to the VREF pin's
node. With both returns on a VREF node fed through 1 kohm, the output current flows in that
resistor and its voltage comes back into the input through the mixer's resistance and the
VREF pin, and the channel fails its passband and 8 MHz rows. A design run of the `ac` deck
at tt, code 12, with the Q = 1.31 section extracted and both returns moved to VREF, peaked
5.6 dB above the passband near 1 MHz and gave 29.8 dB at 8 MHz, against 0.011 dB and
48.6 dB with stiff returns.

## 5. Electrical characteristics

The table below gives each row at every corner with its limit and its margin at the worst
corner, from `signoff run signoff/bbf.toml` on the cells of commit 7c0acc7 (run folder
build/signoff/bbf of a clean clone, tables in its spec/ folder), with the Q = 1.31 section
extracted and the other blocks as schematics. The trim search chose codes 12, 27, 2 and 17
at tt, slow, fast and cold. The mismatch rows draw the same 40 seeds at each corner. Blank
cells are corners where the row is not judged.

| Row | Limit | tt | slow | fast | cold | Margin |
| --- | --- | --- | --- | --- | --- | --- |
| f-3dB, default code (MHz) | 1.8 to 2.2 | 1.9943 |  |  |  | 0.1943 |
| f-3dB, chosen code (MHz) | 1.84 to 2.16 | 1.9943 | 2.0051 | 1.9813 | 1.9972 | 0.1413 |
| Gain at 100 kHz, chosen code (dB) | +-0.5 | -0.013 | -0.013 | -0.013 | -0.012 | 0.487 |
| Attenuation at 8 MHz, chosen code (dB) | at least 35 | 48.6 | 49.4 | 47.7 | 47.2 | 12.2 |
| Largest code step (%) | at most 3 | 2.79 | 2.79 | 2.85 | 2.79 | 0.15 |
| f-3dB at code 0 (MHz) | at most 1.90 | 1.508 | 1.199 | 1.875 | 1.399 | 0.025 |
| f-3dB at code 31 (MHz) | at least 2.10 | 2.665 | 2.108 | 3.331 | 2.421 | 0.008 |
| THD at 200 kHz, 20 uA peak (%) | at most 1 | 0.1663 | 0.1258 | 0.3465 | 0.1368 | 0.6535 |
| Offset, mean - 3 sigma and + 3 sigma (uA) | +-2.5 | -1.71, +1.46 | -1.56, +1.26 | -1.86, +1.68 | -1.73, +1.33 | 0.64 |
| Offset, nominal devices (uA) | +-0.3 | -0.085 | -0.113 | -0.050 | -0.168 | 0.132 |
| f-3dB spread, sigma over mean, 40 samples | at most 0.02 | 0.0044 |  |  |  | 0.0156 |
| f-3dB spread for I/Q match, sigma over mean, 40 samples | at most 0.005 | 0.00443 |  |  |  | 0.00057 |
| Supply current (mA) | at most 2.4 | 1.517 |  |  |  | 0.883 |
| Follower loop phase margin, each follower with its section's outer loop open, mixer 5 and 20 pF (deg) | at least 45 | 59.5 | 62.9 | 54.3 | 60.4 | 9.3 |
| Power-up settling (us) | at most 20 | 5.73 | 5.89 | 5.62 | 5.84 | 14.11 |
| Passband peak, default code (dB) | at most 0.5 | 0.011 | 0.018 | 0.295 | 0.013 | 0.205 |
| Passband against the prototype, 0.1 to 0.9 x f-3dB (dB) | +-0.5 | 0.382 | 0.477 | 0.344 | -0.325 | 0.023 |
| Shape at 2 x f-3dB against the prototype (dB) | +-1 | 0.110 | -0.549 | 0.728 | 0.935 | 0.065 |
| Shape at 4 x f-3dB against the prototype (dB) | +-1 | -0.384 | -1.356 | 0.750 | 0.979 | -0.356, missed |
| Highest response from 2 x f-3dB to 100 MHz, code 31 (dB) | at most -20 | -24.82 | -24.77 | -25.03 | -23.54 | 3.54 |
| Tone after power-up (dB) | +-0.5 | -0.014 | -0.023 | -0.009 | -0.016 | 0.477 |
| Output after power-up against the operating point (uA) | +-0.1 | -0.0000 | 0.0000 | -0.0000 | 0.0000 | 0.1000 |
| Supply after power-up (%) | +-5 | -0.0001 | 0.0002 | -0.0002 | 0.0001 | 4.9998 |
| Model against transistors, f-3dB at the default code (%) | +-3 | 0.55 | 1.04 | 0.13 | 0.78 | 1.96 |
| Model passband gain at 100 kHz (dB) | +-0.5 | -0.016 | -0.025 | -0.011 | -0.019 | 0.475 |
| Dynamic range from the model (dB), stretch | at least 60 | 56.24 | 55.83 | 57.18 | 57.17 | -4.17, missed |
| Detector reading's rise to the threshold (project row) | at least 0.003 | 0.0370 | 0.0178 | 0.0555 | 0.0297 | 0.0148 |
| Detector reading over K two codes and more above the chosen one (project row) | at least 0.003 | 0.0501 | 0.0383 | 0.0662 | 0.0343 | 0.0313 |

The tuning loop's rows are given in section 10.1.

The offset at slow, fast and cold, the nominal offset, the spread for I/Q match, the passband
and shape rows, the reach and stop-band rows at the code ends, the model's gain and the three
power-up rows are project rows. The offset breakdown by block and device group is kept in
`doc/offset_breakdown.txt`, with the command that made it. The model rows come from the bench
`model` of the same run (section 8).

The run ended SIGNOFF OPEN. The shape at 4 times f-3dB misses at slow and stands on the
pending list as out of reach, with five records of different techniques (section 14), and
the stretch row is missed. Every other row is met; the tuning loop's rows come from the
`signoff sim` runs of section 10.1 on the tuner's cells with the comparator's repair, which
meet its f-3dB row and its 4 % aim at every corner.

Of the planted faults, the exchanged C1 and C2 of the Q = 1.31 section move f-3dB at the
default code to 1.438 MHz (row f3db_default), the OTA's pair lead left out raises the passband
peak to 1.33 dB at fast (row passband_peak), and an OTA whose PMOS copy to XP is drawn at 0.9
of its load raises the model's passband gain to 0.873 dB at fast (row model_gain). All three
were caught in the same run.

## 6. Curves

Every curve below comes from the extracted Q = 1.31 section with the other blocks as
schematics, on commit 1777b09. The plots and the figures behind them were made by `make
plots` (`tools/curves.py`, `tools/iq_match.py`, `tools/model_report.py` and
`tools/model_shape.py`) with the netlist of `make extract`, and the figures of each plot are
kept in `doc/curves.txt`.

The response at the four corners at the default code 12 is drawn against the fourth-order
Butterworth prototype at the tt f-3dB. At code 12 the f-3dB is 1.997, 1.586, 2.486 and
1.833 MHz at tt, slow, fast and cold, which the code search brings to 2 MHz at each corner.

![Response at the four corners, code 12, tools/curves.py response](response_corners.png)

The shape rows are read at the code chosen at each corner, against each response's own
f-3dB. The left view is the passband on a 1 dB scale against the prototype (dashed), and the
right view is the deviation from the prototype with the limits of the passband row (0.1 to
0.9 times f-3dB) and of the shape rows (marks at 2 and 4 times). The passband stays within
0.48 dB of the prototype at every corner, 0.3 dB below it near half f-3dB and up to 0.48 dB
above it near 0.8 times f-3dB at slow. Above f-3dB the corners spread, from -1.36 dB at slow
to +0.97 dB at cold at 4 times f-3dB.

![Passband and shape against the prototype at the chosen codes, tools/curves.py shape](shape_corners.png)

The f-3dB against the code spans 1.516 to 2.666 MHz at tt, 1.204 to 2.108 MHz at slow,
1.886 to 3.332 MHz at fast and 1.402 to 2.421 MHz at cold, with a largest step of 2.79 %
(bench `codes` of the sign-off run), so every corner keeps codes on both sides of 2 MHz.

![f-3dB against code at each corner, tools/curves.py codes](f3db_codes.png)

The output offset of 40 mismatch samples at tt has a mean of -0.224 uA and 3 sigma of
1.19 uA.

![Offset histogram at tt, tools/curves.py offset](offset_tt.png)

The output spectrum of a 200 kHz tone of 20 uA peak at tt gives a THD of 0.186 %, with the
second harmonic at -56.4 dBc and the third at -59.5 dBc.

![THD spectrum at 200 kHz, tools/curves.py thd](thd_spectrum.png)

The output noise density comes from the model at tt (section 8).

![Output noise density at tt, tools/model_report.py](noise_tt.png)

The layout of the drawn section is in section 9.

## 7. I/Q match

The I and Q channels are two instances of one cell, driven by one code, and differ by
mismatch alone. The figures below come from `python3 tools/iq_match.py --section-netlist
build/extract/biquad_hq.spice` at tt and code 12, with 40 mismatch seeds and the Q = 1.31
section extracted, and are kept in `doc/iq_match.md`. The difference between two independent
channels has sqrt(2) times the sigma of one.

| Frequency | Gain difference, sigma | Phase difference, sigma |
| --- | --- | --- |
| 0.1 MHz | 0.021 dB | 0.05 deg |
| 0.5 MHz | 0.023 dB | 0.21 deg |
| 1.0 MHz | 0.043 dB | 0.39 deg |
| 1.5 MHz | 0.070 dB | 0.77 deg |
| 1.9 MHz | 0.114 dB | 0.94 deg |

Both are largest at the band edge, where the f-3dB spread of 0.43 % turns into phase. A pair
1 sigma apart in gain and phase at once rejects the image by 39.6 dB at 1.9 MHz, and a pair
3 sigma apart by 30.0 dB, against 31.8 and 22.2 dB in the first release. The mixers, the LO
paths and the stages after the filter add their own mismatch.

## 8. Channel model

`bbf/model.py` is a nodal model of the channel. Each section follows the equations of
section 2, with every ideal term replaced by what the transistors add:

| Block | Model | Fitted from |
| --- | --- | --- |
| Follower gain | a(s) = -alpha exp(-s tau) / (1 + s / wp) | F driven by an AC current, Z held at VREF |
| Follower input | Zin = r / (1 + A(s)), A(s) = A0 / ((1 + s / wa) (1 + s / wb)) | the same run |
| Follower output | g + sC at Z | AC voltage on Z |
| OTA | gm exp(-s tau) / (1 + s / wp) to XP and to XN, each with its own gm | IN driven, outputs held at VREF |
| OTA tail | gm follows I_IT with an exponent | OTA runs at codes 0 and 31 |
| OTA ports | input capacitance, g + sC at XP and XN | AC voltage on each pin |
| Capacitors | MIM units at the corner, wire estimates, extracted wiring and the couplings between the section's nets | the netlists of the run |
| Offset | block errors at unity in the DC relation of the sections | 40 mismatch copies of each block |
| Noise | block output noise shaped by the transfer from its node, plus each section's reference filter | `.noise` of the blocks, without KLU |

The bench `model` runs these block decks at each corner (bias DAC, MIM units, follower and
OTA in their four places on one DAC, the mismatch copies and the noise decks), takes the
parameters from them, and runs the transistor channel at the same corner and code. The table
below comes from `python3 tools/model_report.py` (the same code outside sign-off), kept in
`doc/model.md` with the block parameters of each corner.

| Corner | f-3dB, model (MHz) | f-3dB, transistors (MHz) | Error (%) | Gain, model / transistors (dB) | Noise, model / transistor .noise (nA rms) | Dynamic range (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2.0085 | 1.9970 | +0.57 | -0.016 / -0.013 | 21.82 / 22.17 | 56.23 |
| slow | 1.6031 | 1.5862 | +1.06 | -0.025 / -0.021 | 22.87 / 22.86 | 55.82 |
| fast | 2.4893 | 2.4855 | +0.15 | -0.011 / -0.008 | 19.58 / 20.13 | 57.18 |
| cold | 1.8474 | 1.8328 | +0.80 | -0.019 / -0.015 | 19.59 / 19.70 | 57.17 |

The transistor noise is a `.noise` run of the whole channel in the bench fixture, without KLU
and with the fixture's own resistors noiseless, made by the same report.

The model reads 0.15 to 1.06 % high against the channel with the extracted section, inside
the 1 % aimed for at three corners. That error has two parts of opposite sign. Against the
channel in which every block is its schematic (`python3 tools/response.py --corner CORNER`:
2.0187, 1.6106, 2.5032 and 1.8616 MHz at tt, slow, fast and cold), the model reads 0.5 to
0.8 % low, which is the model's own error. The extracted section lowers the transistor
channel's f-3dB by a further 0.7 to 1.5 % against that schematic channel (section 9). The
model carries the extraction's capacitors and couplings on the section's own nets, but its
blocks are the schematics, so it leaves out the wiring inside the followers and OTAs beyond
their estimates, and that part reads as a positive error. The model's offset of -0.125 uA
mean and 1.80 uA 3 sigma at tt compares with -0.22 uA and 1.19 uA from 40 transistor
samples.

The dynamic range of 55.8 to 57.2 dB misses the stretch row's 60 dB. The OTAs' input pairs
and triode degeneration give the largest part, and their noise current grows with gm. A lower
gm with smaller capacitors would lower it, at a larger swing on Z, which the THD row limits.
The input follower is next, through its error amplifier's voltage noise, which the mixer's
5 kohm turns into current. Each rppd resistor gives its full thermal noise in `.noise`
(ratio 1.000 at every corner, checked by the bench).

The model also shows where the 4 x shape row is lost (`python3 tools/model_shape.py`, kept
in `doc/model_shape.md`). With the follower fitted at tt put into the slow model, the shape
at 4 times f-3dB moves by 1.2 dB and at cold by 0.9 dB, while the OTA of tt moves it by
0.1 and 0.5 dB and the capacitors of tt by 0.1 dB. With the best capacitors at tt, the model
spreads that figure from -1.22 dB at slow to +1.26 dB at cold, 2.5 dB against the
transistors' 2.3 dB. The follower's delay, which moves with the corner at a fixed bias, sets
the spread.

## 9. The drawn Q = 1.31 section

`layout/biquad_hq.tcl` draws the section in Magic from the kit's device generators
(`make layout`). The OTA input pairs, the PMOS load and copy groups, the NMOS mirror groups
and the follower's three-way mirror are common-centroid, with dummies at the ends of matched
rows. The OTA's lead capacitors sit in the rows beside the mirrors that they serve, and its
pair lead alternates in direction so that TA and TB carry equal bottom plates. C1 and C2 are
interleaved by column in one array of equal units, four rows high, mirrored about its middle
with a dummy column at each side and a substrate ring round it. The figures below come from
`signoff run signoff/biquad_hq.toml` on the cells of commit 1777b09 and from `make rules`
(`tools/layout_rules.py`) on the same GDS.

| Figure | Value |
| --- | --- |
| Outline | 1571 by 439 um, 0.689 mm2 |
| DRC, LVS, PEX | pass |
| Passband gain of the section alone at 100 kHz, four corners | 0.013 to 0.029 dB |
| Largest distance of an N+ area outside a well to a substrate tie (LU.b, 20 um) | 16.53 um |
| Smallest space beside a wide line on Metal5 over a run above 10 um (0.6 um) | 2.00 um |
| Wide lines on Metal1 to Metal4 and TopMetal2 | none |

The estimated wire loads of the cell files are set from this extraction (`python3
tools/wire_loads.py build/extract/biquad_hq.spice` for the blocks' inner nets, and the sum
of the extracted wiring of Z1, Z2, IN, F2 and VRL for the section's own estimates). Measured
against the rule text, the kit's own deck was found to miss a space between two wide Metal1
lines and an N+ strip that reaches beyond 20 um of a tie at one end only;
`tools/layout_rules.py` measures both.

The drawn section is held against its schematic (with the wire estimates) in the whole
channel at code 12. The extracted figures come from `tools/curves.py response`, the
schematic ones from `python3 tools/response.py --corner CORNER`, both on commit 1777b09.

| Corner | f-3dB, schematic (MHz) | f-3dB, extracted (MHz) | 8 MHz attenuation, schematic / extracted (dB) | Shape at 4 x f-3dB, schematic / extracted (dB) |
| --- | --- | --- | --- | --- |
| tt | 2.0187 | 1.9970 | 48.9 / 48.6 | -1.09 / -0.42 |
| slow | 1.6106 | 1.5862 | 57.4 / 56.5 | -1.21 / -0.48 |
| fast | 2.5032 | 2.4855 | 41.0 / 41.0 | -1.35 / -0.66 |
| cold | 1.8616 | 1.8328 | 50.0 / 49.9 | +0.70 / +1.28 |

The extracted section is 0.7 to 1.5 % lower in f-3dB, because the extraction adds couplings
between the section's nets and wiring inside the blocks that the estimates carry only to
ground. The capacitors are fitted with the extracted section in place, so the schematic
channel reads its shape about 0.7 dB lower at 4 times f-3dB.

![Layout of biquad_hq, drawn by tools/layout_png.py from build/layout/biquad_hq.gds](biquad_hq_layout.png)

## 10. Tuning loop

The companion block bbf_tune sets the code of both channels from a measurement of the I
channel. During a run a square-wave test current of +-10 uA, steered from PMOS and NMOS
sources that stay on, enters the I channel's IIN, and the channel's output is steered from
OUT_I onto a 10 kohm rppd sense resistor returned to a local VREF follower (VL). The source
that is steered away goes to a dump node VD with a VREF follower of its own, so the sensed VL
sees no step at the test current's edges. A reference step
is taken first at code 31, where the channel is fastest, with the test current at 37 of its
40 source units (K = 0.925) and a 250 kHz square wave. The comparator is auto-zeroed while
its input capacitor follows the sense node during the high half of the reference, and the
auto-zero opens at the end of the last CLKREF cycle of that half, so it stores the settled
high level. Then each of five trial codes, MSB first, runs the test current at 2 MHz, and a
latch behind the comparator records whether the sense node rose above the stored level
within four periods. Because the 2 MHz response holds odd harmonics only, its peak and
trough lie symmetrically about the DC level, and the sense node rises above the stored
level exactly when its peak-to-trough exceeds K times the reference step. The offsets of the
channel and the sense path cancel, and the decision does not depend on the channel's phase.
The search keeps the largest code whose reading lies below K, which puts the result within
half a code step of 2.028 MHz. The result is loaded into a register on VDD, which the
channels keep until VDD's power-on detect clears it, so the held code does not depend on
VDDD. The interface and the sequence are given in `doc/tuning_loop.md`.

The logic (`rtl/tune_sar.sv`) runs from CLKREF on VDDD and reaches VDD through 13 level
shifters, whose outputs stay low without VDDD. DEC and READY return through two level
shifters with a pull-down on their input, so an absent VDD reads as not ready. READY needs
VDD's power-on detect and the tuner's own IBIAS, and nothing else. A run takes 608 CLKREF
cycles (38.0 us) and starts when READY rises after reset or on a rising edge of TUNE.

### 10.1 Loop results

The table below gives the tuning loop's figures at every corner from the bench `tune`
(`signoff sim signoff/bbf.toml tune --corner tt,slow,fast,cold -j 4`), with the Q = 1.31
section extracted, the tuner's cells as transistors (schematic) and the logic through
d_cosim, on the cells with the comparator's decision stage on its own bias line (section
10.3). Each run starts from both supplies at zero with RESETN and AUTO high and CODE_IN at
12, and ends 48 us after the ramp's start. The idle figures are read 2 to 5 us after DONE.
The f-3dB is read by an AC run of the channel on its own fixture at the code that the loop
chose. The followers' margins come from the bench `tune_loop` at the four corners on the
same cells.

| Figure | Limit | tt | slow | fast | cold |
| --- | --- | --- | --- | --- | --- |
| Code chosen by the loop |  | 12 | 26 | 2 | 16 |
| Code that the detector's readings call for (`doc/readings.md`) |  | 12 | 27 | 2 | 17 |
| f-3dB at that code (MHz) | 1.84 to 2.16, aim 1.92 to 2.08 | 1.9943 | 1.9782 | 1.9813 | 1.9632 |
| DONE after both supplies' ramp (us) | at most 60 | 41.70 | 41.96 | 41.39 | 42.64 |
| DONE rises in the run, project row | 1 | 1 | 1 | 1 | 1 |
| Tuner supply from VDD after DONE (uA), project row | at most 20 | 7.59 | 5.57 | 10.34 | 6.24 |
| Output with the idle tuner against the channel alone (uA), project row | +-0.1 | -0.0002 | -0.0003 | -0.0002 | -0.0001 |
| Drift of f-3dB at the held code (%/C), project row | +-0.17 |  | -0.143 |  | -0.127 |
| f-3dB at the other end of the temperature range (MHz) |  |  | 2.2748 at -20 C |  | 1.7008 at 85 C |
| VREF followers' phase margin, worst of VL and VD in five states of a run (deg), bench `tune_loop` | at least 45 | 55.6 | 56.8 | 53.4 | 58.2 |

The loop chose the code that the detector's readings call for at tt and fast, and one code
low at slow and at cold, which stays inside the 4 % aim. At slow it read "above" at code
27, whose reading in the record lies 1.9 % below K. The record leaves out the channel's
output admittance, which raises the sensed amplitude by about 1.8 % (section 10.2), enough
to put code 27 at the threshold. At cold code 17 lies 2.6 % below K in the record, about
0.9 % with the output admittance, and the run read it as above (bbf design failures, note
44). A run of the whole loop with the gear rule in place of the trapezoidal one (tt, 52 us,
on the cells before the comparator's repair) chose the same code 12 with DONE at 41.71 us.
Before the dump node had its own follower, the loop chose code 18 at slow (1.759 MHz): the
dump current's step at every TP edge moved VL and set the detector early (bbf design
failures, note 42). The held code drifts with temperature as the review expected, so the
receiver must run TUNE again whenever the die temperature has moved by more than 20 C since
the last run.

### 10.2 Detector reading

`doc/readings.md` gives the detector's reading of every code at every corner and at the
crossed passives, computed from the transistor channel's complex response with the mixer
network and an estimate of the injection on IIN (`make readings`). The reading rises from
code 0 through the threshold at every case, and every code two or more above the chosen
one reads at least 0.035 over K, so every decision of the search lies in order (project
rows loop_reading_rise and loop_reading_above, from the `codes` bench). At fast the reading
flattens near 1.34 above code 21 (2.9 MHz) and falls by 0.18 % over the last ten codes, far
above K, where no decision is affected. The chosen codes of the record are 12, 27, 2 and 17
at tt, slow, fast and cold (1.995, 2.005, 1.981 and 1.997 MHz), and 11 and 15 at the crossed
passives. The channel's output admittance on the sense node has a negative conductance of
1.8 uS at 2 MHz at tt (`doc/records/tuner_3_output_admittance.md`), which raises the sensed
amplitude by about 1.8 % against the record's 0.45 pF estimate; the record does not carry it.

### 10.3 Blocks of the tuner

The block figures below come from design runs outside sign-off on the schematic
(`python3 tools/blocksim.py DECK --corner C`), and the two followers' margins from the bench
`tune_loop` (`signoff sim signoff/bbf.toml tune_loop`). That bench opens each follower at
its FB pin with the I channel (Q = 1.31 section extracted) on IOUT_I and the tuner's cells
as schematics, in five states of a run: the reference at code 31 with AZ closed and TP high
or low, its last low half with AZ open, and a trial at the code that the corner's search
ends on with AZ open and TP high or low. While AZ is open the comparator sits at its
decision point, with each stage gate at the level of the last auto-zero.

| Figure | tt | slow | fast | cold | Deck |
| --- | --- | --- | --- | --- | --- |
| lvl_up rise and fall delay (ns) | 0.69, 0.69 | 1.08, 1.08 | 0.49, 0.47 | 0.90, 0.91 | `lvl_up.sp` |
| Power-on detect, VDD rising and falling (V) | 2.28, 1.89 | 2.19, 1.77 | 2.27, 1.91 | 2.65, 2.25 | `tune_por.sp` |
| Test current step, +I_T to -I_T (uA) | 19.39 | 19.25 | 19.56 | 19.18 | `tune_inj.sp` |
| Reference ratio K | 0.92505 | 0.92507 | 0.92503 | 0.92506 | `tune_inj.sp` |
| Injection leakage into IIN, EN low | 0.27 fA | 0.28 pA | 16 fA | -0.12 fA | `tune_inj.sp` |
| VL follower phase margin, worst of the five states (deg) | 55.6 | 56.8 | 53.4 | 58.2 | `tune_loop.sp` |
| Dump (VD) follower phase margin, trial with TP high and low (deg) | 66.9, 59.1 | 69.0, 61.9 | 64.4, 56.1 | 68.8, 62.3 | `tune_loop.sp` |
| Tuner supply current, logic at reset (uA) | 7.59 | 5.56 | 10.33 | 6.24 | own deck, `doc/records/tuner_2_startup_current.md` |

The comparator's decision stage and its level stage have a bias line of their own, apart
from the four preamplifier stages. While AZ is open the first stage's gates float on the
1 pF input capacitors, and on a shared line the decision stage's swings came back through
them onto VL and left the VL follower 14.6 deg at cold (bbf design failures, note 44).

The comparator's offset after auto-zero, over 20 mismatch seeds, reads -0.023 mV mean and
0.066 mV sigma at tt and -0.004 mV and 0.043 mV at cold, with a worst sample of -0.159 mV
against the 0.3 mV budget (`doc/records/tuner_1_comparator_offset_mismatch.md`). Those
seeds ran on the cell before the decision stage had its own bias line. On the present cell
with nominal devices the offset reads -0.020 mV at tt and -0.004 mV at cold, and the seeds
were not rerun. The sense path decides correctly for a 2 MHz tone 0.5 % above and 0.5 %
below the reference level at every corner on the present cell (`tune_sense.sp`, with a
bench tone in place of the channel).

### 10.4 Logic

The logic's self-checking testbench (`tests/logic/`, bench `logic`) runs the search against
the detector tables of every corner and against self-made tables for the end codes, with
TUNE during a run and READY falling while BUSY. The reset test (bench `logic_reset`) checks
every output after reset in Icarus. The stock OpenROAD flow (bench `flow`, `flow/`) places and
routes the logic on a 200 by 200 um die at 16 MHz.

| Figure | Limit | Result | Bench |
| --- | --- | --- | --- |
| Failures of the self-checking testbench | 0 | 0 | `logic` |
| Unknown outputs after reset | 0 | 0 | `logic_reset` |
| Routing and antenna violations | 0 | 0 | `flow` |
| Worst setup or hold slack at slow, 5 % derate (ns) | at least 0 | 0.629 | `flow` |
| Worst setup or hold slack at fast, 5 % derate (ns) | at least 0 | 0.233 | `flow` |

The planted faults of the logic, the comparison's sense inverted and DONE left out of the
reset, are caught by the logic bench and the reset test.

## 11. Block records at typical

The block runs below fixed the sizes, N0, the default code and the capacitors. Each was
made with `python3 tools/blocksim.py DECK --corner tt` on the schematic (`make blocks`
runs them all).

| Figure | Value | Deck |
| --- | --- | --- |
| OTA gm at I_IT = 31.25 uA | 251.8 uS | `bota_dc.sp` |
| OTA gm exponent a (20.5 to 48 uA) | 0.676 | `bota_dc.sp` |
| OTA delay at 2 MHz, XP and XN | 3.44 and 3.45 ns | `bota_ac.sp` |
| OTA output bandwidth | 59.7 MHz | `bota_ac.sp` |
| OTA HD3 at 105 mV peak | 0.215 % | `bota_thd.sp` |
| OTA systematic XP + XN | -0.037 uA | `bota_dc.sp` |
| OTA supply current | 203 uA | `bota_dc.sp` |
| Follower Zin at 100 kHz, 2 MHz, 8 MHz (60 uA) | 22.7, 448, 1483 ohm | `cf_ac.sp` |
| Follower delay in place at 2 MHz (30 uA) | 3.13 ns | `cf_in_place.sp` |
| Follower loop phase margin, worst (mixer C 20 pF) | 57.9 deg | `cf_loop.sp` |
| Follower F offset, systematic (60, 45, 30 uA) | -0.04, -0.15, -0.29 mV | `cf_dc.sp` |
| Follower supply current (60, 45, 30 uA) | 229, 172, 115 uA | `cf_dc.sp` |
| DAC largest current step (code 0 to 1) | 3.12 % | `bias_dac_codes.sp` |
| DAC own supply current | 15.7 uA | `bias_dac_codes.sp` |

The follower's headroom margin (Vds - Vdsat) is 75 mV at tt, 59 mV at slow and 97 mV at
cold against the 100 mV aimed for, on the bottom mirror device at 30 uA and the positive
signal peak (`cf_dc.sp` at each corner). The OTA margin is
112 mV. In block mismatch runs with 40 seeds the OTA sum XP + XN had a sigma of 0.291 uA,
and with 20 seeds the follower Z error had 0.24 uA at 30 uA and 0.33 uA at 60 uA
(`cf_dc.sp` with `--mismatch --seed 1` to `20`). Those
seed sets and the split by device group (OTA: NMOS mirrors 0.25 uA, PMOS copies 0.16 uA;
follower, before its mirror was enlarged: NMOS mirror 0.30 to 0.39 uA, PMOS sources
0.16 uA, F offset through the 5 kohm 0.11 uA) were run with scripts that are not part of
the project, so they name no command here.

The figures of today's cells are fitted at every corner by the model's block runs and kept
in the block parameters of `doc/model.md`. At tt and code 12 the input follower (45 uA) has a current gain
of 0.99897, a delay of 2.58 ns with a pole at 7.0 MHz in its fit, and an input impedance of
1176 ohm at 2 MHz, and the OTA has 256.0 uS with an exponent of 0.670, a delay of 3.65 ns
and a pole at 7.1 MHz in its fit. The delay record gives the sum tau + 1/wp of each block
in its place.

The block records above were made on the cells of the first release, before the offset,
crossing and delay work, and are kept as they were run. The integrator delay of today's
cells at every corner, against that of the first release, is kept in `doc/delays.md`
(`python3 tools/delays.py --record doc/delays.md`, schematic runs at code 12), and the
first integrator of each section reads as below.

| Integrator delay, tau + 1/wp (ns) | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| Q = 0.54 section, first release | 12.90 | 14.73 | 11.51 | 12.76 |
| Q = 0.54 section, this release | 5.53 | 6.17 | 5.22 | 4.43 |
| Q = 1.31 section, first release | 13.98 | 15.96 | 12.49 | 13.81 |
| Q = 1.31 section, this release | 6.51 | 7.31 | 6.07 | 5.35 |

The lead capacitors took the delay down to 5.1 and 6.1 ns at tt (shape record, fourth
attempt). The OTA pair and tail copies drawn larger for the f-3dB spread added about 0.4 ns,
so the 5 ns aimed for at tt is not reached.

The capacitors are fitted on the magnitude of the whole channel from 0.1 to 4 times f-3dB,
with the extracted Q = 1.31 section in place, over tt, slow, fast and cold at their chosen
codes and the two crossed passive cases at a weight of 0.3 (`tools/channel_fit.py`, run
folder build/fit8, then a small step recorded in the fourth attempt of the spread records).
C1 and C2 of the Q = 1.31 section share one MIM unit of 27.00 um in one array of 24 and 16
units, so its ratio is set by the unit count. The ratios moved toward C1/C2 = Q^2 from those
of the first release, which relied on the delay to raise both sections' Q.

| Section | C1 | C2 | C1/C2 | Q^2 | First release C1/C2 |
| --- | --- | --- | --- | --- | --- |
| biquad_lq | 2 units of 50.03 um, 7.5 pF | 6 units of 71.28 um, 45.8 pF | 0.164 | 0.293 | 0.091 |
| biquad_hq | 24 units of 27.00 um, 26.3 pF | 16 units of 27.00 um, 17.6 pF | 1.50 | 1.707 | 1.25 |

## 12. What the port changed

The published circuit runs on plus and minus 1 V in a 0.25 um process with ideal-like
current followers. The port changed the following, each for the reason given.

| Change | Reason |
| --- | --- |
| One supply of 3.0 to 3.6 V with a VREF of VDD/2 | the receiver has one supply; every signal node sits at VREF |
| Regulated common-gate follower with a PMOS common-gate device | one follower must hold a low input impedance and a stable loop both at the mixer and inside the biquad, and an NMOS stack does not fit in VDD/2 at 3.0 V and -20 C |
| Inverting follower with the OTA outputs exchanged | one mirror less in the signal path; the DC gain stays +1 |
| Triode-degenerated OTA pair | linearity at 105 mV swing and a gm that follows the tail current |
| Lead capacitors across the mirrors' degeneration and the pair's triode degeneration, cascode gates of the follower's mirror on a source follower | the offset budget sets long, degenerated mirrors, whose poles gave each integrator about 13 ns of delay; delay raises Q in proportion to frequency, so capacitors set against it hold the shape near f0 only. The leads cut it to 5.5 and 6.5 ns at tt, and to 4.4 to 7.3 ns over the corners (`doc/delays.md`) |
| Capacitors fitted on the channel's magnitude response over the corners | the delay left, with the extracted wiring, still raises both sections' Q |
| 5-bit tail-current DAC | process, supply and temperature move f0 by -20 to +27 % |
| Local VREF filter of 10 kohm and 10 pF in each section | an 8 MHz signal on a shared VREF would reach every OTA |

## 13. Crossings

Each block's shortest bench was run once at the crossings below, outside CI, by `python3
tools/crossings.py all` on the schematic cells with nominal devices. The table gives the
worst figure of each case, and `doc/crossings.md` holds every figure with its command. The
schematic cells read about 0.7 dB lower at 4 times f-3dB than the extracted section at tt
(-1.09 against -0.42 dB), so the shape figures of this table are on the low side.

| Case | Condition | Worst figure | Held to | Met |
| --- | --- | --- | --- | --- |
| headroom | slow and cold at code 31 | 127 mV of Vds - Vdsat on the DAC cascode XMPC0 at slow | 100 mV aim | yes |
| fast_hot | ff MOS, best-case passives, 3.0 V, 85 C | chosen code 8, 2.006 MHz, 51.1 dB at 8 MHz; passband 0.94 dB above the prototype, -3.09 dB at 4 x f-3dB | trimmed and shape rows | no (shape) |
| passives | ss MOS with best-case passives, ff MOS with worst-case | 1.998 and 2.004 MHz after trim; ss_bcs passband 0.93 dB, -1.08 dB at 2 x and -3.32 dB at 4 x f-3dB; ff_wcs meets every row | trimmed and shape rows | no (shape, ss_bcs) |
| mixer_cap | mixer of 2 and 20 pF | 2.088 MHz at tt, default code, 20 pF; 52.5 deg of loop margin at fast with the section's outer loop open; -6.32 dB at 4 x f-3dB at tt with 20 pF | f3db_default, cf_loop_pm, shape rows | no (shape, and the margin in the whole channel) |
| iout_window | IOUT returned to VREF +- 0.25 V | offset shift within 0.006 uA, f-3dB unchanged | offset_systematic | yes |
| tones | 20 uA at 8 and 16 MHz | output shift within 0.019 uA, input device at 25.2 uA or more | 0.5 uA aim, class A | yes |
| overload | 40 uA at 200 kHz, then removed | back within 1 uA in 0.273 us | printed | yes |
| bias_loss | IBIAS absent, or CODE4 open, then restored | Z1 and Z2 of the sections at a rail; back in 6.8 us | defined state, powerup | no (state) |

The shape misses at the crossings have the cause of the 4 x row (section 14): the integrator
delay is longest against 1/w0 at 85 C. With a 20 pF mixer the input follower's impedance,
which rises as an inductance above f-3dB, shares the signal current with the mixer
capacitance, which adds attenuation above f-3dB. The `loop` bench measures each follower
with its section's outer loop open, and there the input follower keeps 52.5 deg at fast with
20 pF. In the whole channel, with the outer loop closed, a 20 pF mixer brings the input
follower's margin below 45 deg at fast, although the loop stays stable.

## 14. Open items

Every row not met, and every part of the specification not built, stands in
`signoff/pending`, which CI prints.

| Item | Figure | Reason |
| --- | --- | --- |
| Shape at 4 x f-3dB | -1.36 dB at slow (tt -0.42, fast +0.66, cold +0.97) | the integrator delay of the Q = 1.31 section moves from 5.4 ns at cold to 7.3 ns at slow at code 12, half of it in the follower, whose fixed bias does not follow the chosen code as the OTA does, and one set of capacitors cannot follow it |
| Dynamic range, stretch | 55.8 to 57.2 dB | OTA noise current grows with gm; the swing on Z is limited by THD |
| IBIAS absent | Z at a rail, 6.8 us recovery | the followers' error amplifiers lose their bias |
| ff MOS with best-case passives at 85 C and 3.0 V | passband 0.94 dB, -3.09 dB at 4 x f-3dB (schematic) | the integrator delay is longest against 1/w0 at 85 C |
| ss MOS with best-case passives at 85 C | passband 0.93 dB, -1.08 and -3.32 dB at 2 and 4 x f-3dB (schematic) | the same |
| Mixer of 20 pF | -6.32 dB at 4 x f-3dB at tt (schematic) | the input follower's impedance rises as an inductance above f-3dB |
| CI time | 81 minutes on a clean clone against the 30 minutes that release 3 asks | the tune bench's transient takes 34 to 56 minutes a corner (bbf design failures, note 43) |
| Tuning loop cases outside sign-off | bias_absent (tt, no run), vddd_off (slow, code 26 held) and vdd_late (slow, code 26) met; vddd_late not judged (its BUSY edge falls in VDDD's ramp, which the case does not count); tune_repeat has no result | each is a transient of the whole channel with the tuner; tune_repeat's 74 us run had not ended when this page was written (`make tune-cases`, `doc/tune_cases.md`) |
| Tuning loop under mismatch | not built | the model's loop error, the Q channel against the I channel with independent seeds |

The 4 x shape row carries five records of different techniques (in `doc/records/`: a fit of
each section, a channel fit on the schematic and on the extracted section, the delay cut at
its source with a refit over the corners, and a triode lead that follows 1/gm) and the
model's shape record (`doc/model_shape.md`), so it is printed as unmet and may stand at a
release. The delay cut brought the passband and the 2 x shape inside their rows at every
corner, and left the 4 x figure spread over 2.33 dB from slow to cold against the 2 dB that
the row allows. The triode lead follows the OTA's 1/gm, but the code search sets gm/C to one
value at every corner, so it cannot follow the follower's delay. The follower's delay spread
over the corners must be cut where it arises, in its mirror and its fixed bias.

The THD row, met at fast with no margin in release 2, now reads 0.347 % there. A harmonic
breakdown by place (`tools/thd_breakdown.py`, `doc/thd_breakdown.txt`) put the distortion in
the second harmonic of each section's second OTA, whose NMOS mirror diode entered triode at
the full-scale peak at code 2. The NMOS cascode drop was raised (XRBN 378 um, drawn in nine
segments), and over 20 mismatch samples at fast the THD reads 0.172 to 0.532 %
(`make thd-mismatch`, `doc/thd_mismatch.md`, schematic section).

`signoff run signoff/bbf.toml` on this release ends SIGNOFF OPEN, with the 4 x shape row and
the tuning loop's two f-3dB rows at slow open among the rows, and `signoff run
signoff/biquad_hq.toml` ends SIGNOFF PASS. Only SIGNOFF PASS is signed off, so this release
is not signed off.
