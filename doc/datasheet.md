# bbf datasheet

## 1. Description

bbf is a current-mode fourth-order Butterworth low-pass filter for the baseband of a
direct-conversion receiver on IHP SG13G2. It takes a passive mixer's current at a
low-impedance input held at VREF and returns the filtered current from a high-impedance
output with unity gain. The -3 dB frequency is 2 MHz, set by a static 5-bit code. One
instance serves each of the I and Q channels, and the same code drives both.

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
carries the class-A bias plus the signal from F into a degenerated NMOS mirror whose
copies drive Z and ZC. The mirror's cascode gates follow its input through a PMOS source
follower, so both mirror devices keep their drain room over the signal swing, and a 1.1 pF
lead capacitor across each output's 3.8 kohm degeneration puts a zero on the mirror's input
pole. An error amplifier compares F with VREF and drives the common-gate
gate, which keeps F within a fraction of a millivolt of VREF. The input impedance of the
input follower (45 uA) is 67 ohm at 100 kHz and rises as an inductance to 1.15 kohm at 2 MHz
(the model's block runs at tt, `doc/model.md`), because XCCOMP sets the error amplifier's
crossover for a stable loop with a 20 pF mixer. The follower bias is set by place: 45 uA for
both followers of the first section and 30 uA in the second section.

The OTA is an NMOS pair with split tails and two triode devices between its sources,
degenerated PMOS loads, and cascoded mirrors to its two outputs. Lead capacitors take out
the delay of its mirrors. A 0.61 pF capacitor across the degeneration resistor of each PMOS
copy and a 0.31 pF capacitor across that of each NMOS output copy place a zero on the pole
of the diode that feeds the copy, and leave the DC ratio untouched. A 3.1 pF capacitor across
the triode degeneration (TA to TB) takes out the delay of the pair's diode nodes, with a zero
that follows 1/gm over the code and the corner. Its gm is 251 uS at a
tail of 62.5 uA, and gm follows the tail current with an exponent of 0.68.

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
| VREF | input | VDD/2 | reference, gates only |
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
5 pF, the 5 kohm returned to the bench's VREF node (a running passive mixer shows its
source resistance at DC). The output is loaded by 1 pF and 200 ohm to VREF. VREF comes
from VDD/2 through 1 kohm, and each code pin is driven through 1 kohm.

## 5. Electrical characteristics

The table below gives each row at every corner with its limit and its margin at the worst
corner, from the runs `signoff sim signoff/bbf.toml ac trim codes thd idle loop powerup
--corner tt,slow,fast,cold --samples 0` and `signoff sim signoff/bbf.toml idle --corner
tt,slow,fast,cold --samples 40`, with the Q = 1.31 section extracted. `signoff run
signoff/bbf.toml` runs the same benches, and the f-3dB spread comes from that run. The trim
search chose codes 9, 23, 0 and 12 at tt, slow, fast and cold, so fast sits at the bottom
code with 2.046 MHz. Blank cells are corners where the row is not judged.

| Row | Limit | tt | slow | fast | cold | Margin |
| --- | --- | --- | --- | --- | --- | --- |
| f-3dB, default code (MHz) | 1.8 to 2.2 | 2.128 | | | | 0.072 |
| f-3dB, chosen code (MHz) | 1.84 to 2.16 | 2.011 | 2.006 | 2.046 | 1.985 | 0.114 |
| Gain at 100 kHz (dB) | +-0.5 | -0.033 | -0.032 | -0.032 | -0.032 | 0.467 |
| Attenuation at 8 MHz (dB) | at least 35 | 47.6 | 49.5 | 45.5 | 47.4 | 10.5 |
| Largest code step (%) | at most 3 | 2.56 | 2.63 | 2.62 | 2.60 | 0.37 |
| THD at 200 kHz, 20 uA peak (%) | at most 1 | 0.221 | 0.171 | 0.600 | 0.197 | 0.40 |
| Offset, mean - 3 sigma and + 3 sigma (uA) | +-2.5 | -1.88, +1.79 | -1.73, +1.58 | -2.03, +2.03 | -1.88, +1.67 | 0.47 |
| Offset, nominal devices (uA) | +-0.3 | +0.047 | +0.002 | +0.102 | -0.021 | 0.198 |
| f-3dB spread, sigma over mean, 40 samples | at most 0.02 | 0.0095 | | | | 0.0105 |
| Supply current (mA) | at most 2.4 | 1.531 | | | | 0.869 |
| Follower loop phase margin, mixer 5 and 20 pF (deg) | at least 45 | 56.8 | 61.2 | 49.9 | 57.7 | 4.9 |
| Power-up settling (us) | at most 20 | 5.77 | 5.97 | 5.64 | 5.98 | 14.0 |
| Passband peak (dB) | at most 0.5 | 0.026 | 0.042 | 0.016 | 0.029 | 0.458 |
| Shape at 2 x f-3dB against the prototype (dB) | +-1 | 0.80 | 0.28 | 1.12 | 1.03 | -0.12, missed |
| Shape at 4 x f-3dB against the prototype (dB) | +-1 | 0.29 | -1.48 | 1.72 | 1.09 | -0.72, missed |
| Tone after power-up (dB) | +-0.5 | -0.030 | -0.047 | -0.020 | -0.033 | 0.453 |
| Output after power-up against the operating point (uA) | +-0.1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.100 |
| Supply after power-up (%) | +-5 | -0.0003 | 0.0002 | -0.0002 | 0.0002 | 5.0 |
| Model against transistors, f-3dB at the default code (%) | +-3 | +1.80 | +2.02 | +1.49 | +2.02 | 0.98 |
| Model passband gain at 100 kHz (dB) | +-0.5 | -0.031 | -0.048 | -0.021 | -0.034 | 0.452 |
| Dynamic range from the model (dB), stretch | at least 60 | 55.75 | 55.18 | 56.98 | 56.51 | -4.82, missed |

The offset at slow, fast and cold, the nominal offset, the shape rows, the passband peak, the
model's gain and the three power-up rows are project rows. The mismatch is drawn at each corner
with the same 40 seeds. The offset breakdown by block and device group is kept in
`doc/offset_breakdown.txt`, with the command that made it. The model rows come from the bench
`model` of the same runs (section 8).

Two shape rows are missed, and so is the stretch row. The response also droops by 0.9 dB at
half its f-3dB at tt, which no row holds (section 6). Each has its reason in section 13.

Of the planted faults, the exchanged C1 and C2 of the Q = 1.31 section move f-3dB at the
default code to 1.71 MHz (row f3db_default), the textbook capacitors in the Q = 0.54 section
give 3.1 to 4.1 dB of passband peak (row passband_peak), and an OTA whose PMOS copy to XP is
drawn at 0.9 of its load raises the model's passband gain to 0.858 dB at tt (row model_gain,
`signoff sim signoff/bbf.toml model --corner tt` on a patched copy).

## 6. Curves

Every curve below comes from the extracted Q = 1.31 section with the other blocks as
schematics, at the default code 12 unless it says otherwise. The plots and the figures behind
them were made by `make plots SECTION=NETLIST` (`tools/curves.py`, `tools/iq_match.py` and
`tools/model_report.py`), with the netlist of `signoff extract signoff/biquad_hq.toml`. The
figures of each plot are kept in `doc/curves.txt`.

The response at the four corners is drawn against the fourth-order Butterworth prototype at
the tt f-3dB. At code 12 the f-3dB is 2.127, 1.681, 2.647 and 1.985 MHz at tt, slow, fast and
cold. The passband falls 0.93 dB below the prototype at half the f-3dB and rises 0.35 dB
above it at 0.9 times the f-3dB at tt, because the excess delay of the blocks that the
capacitor fit takes out near f-3dB acts at other frequencies too.

![Response at the four corners, tools/curves.py response](response_corners.png)

The f-3dB against the code spans 1.64 to 2.81 MHz at tt, 1.30 to 2.22 MHz at slow, 2.05 to
3.49 MHz at fast and 1.53 to 2.62 MHz at cold, with a largest step of 2.63 %.

![f-3dB against code at each corner, tools/curves.py codes](f3db_codes.png)

The output offset of 40 mismatch samples at tt has a mean of -0.042 uA and 3 sigma of
1.83 uA.

![Offset histogram at tt, tools/curves.py offset](offset_tt.png)

The output spectrum of a 200 kHz tone of 20 uA peak at tt gives a THD of 0.187 %, with the
second harmonic at -56.4 dBc and the third at -59.3 dBc.

![THD spectrum at 200 kHz, tools/curves.py thd](thd_spectrum.png)

The output noise density comes from the model at tt (section 8). The OTAs dominate, with the
input follower next.

![Output noise density at tt, tools/model_report.py](noise_tt.png)

The layout of the drawn section is in section 9.

## 7. I/Q match

The I and Q channels are two instances of one cell, driven by one code, and differ by
mismatch alone. The figures below come from `python3 tools/iq_match.py` at tt and code 12,
with 40 mismatch seeds, and are kept in `doc/iq_match.md`. The difference between two
independent channels has sqrt(2) times the sigma of one.

| Frequency | Gain difference, sigma | Phase difference, sigma |
| --- | --- | --- |
| 0.1 MHz | 0.018 dB | 0.12 deg |
| 0.5 MHz | 0.039 dB | 0.49 deg |
| 1.0 MHz | 0.096 dB | 0.82 deg |
| 1.5 MHz | 0.142 dB | 1.68 deg |
| 1.9 MHz | 0.207 dB | 2.63 deg |

Both are largest at the band edge, where the f-3dB spread of 0.95 % turns into phase. A pair
1 sigma apart in gain and phase at once rejects the image by 31.8 dB there, and a pair
3 sigma apart by 22.2 dB. The mixers, the LO paths and the stages after the filter add their
own mismatch.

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
| tt | 2.1654 | 2.1271 | +1.80 | -0.031 / -0.029 | 23.06 / 23.28 | 55.75 |
| slow | 1.7150 | 1.6810 | +2.02 | -0.048 / -0.045 | 24.63 / 24.50 | 55.18 |
| fast | 2.6862 | 2.6468 | +1.49 | -0.021 / -0.020 | 20.03 / 20.40 | 56.98 |
| cold | 2.0250 | 1.9848 | +2.02 | -0.034 / -0.032 | 21.14 / 21.16 | 56.51 |

The transistor noise is a `.noise` run of the whole channel in the bench fixture, without KLU
and with the fixture's own resistors noiseless, made by the same report.

The model reads 1.5 to 2.0 % high against the extracted section. Its blocks are the
schematics, and the extraction adds wiring inside the followers and OTAs that their estimates
carry only to ground, which lowers the extracted channel's f-3dB by 2.3 to 2.7 % against the
schematic one (section 9). The model's offset of +0.11 uA
mean and 1.77 uA 3 sigma at tt compares with -0.04 uA and 1.83 uA from 40 transistor samples.

The dynamic range of 55.2 to 57.0 dB misses the stretch row's 60 dB. The OTAs' input pairs
and triode degeneration give the largest part, and their noise current grows with gm. A lower
gm with smaller capacitors would lower it, at a larger swing on Z, which the THD row limits
(0.60 % at fast). The input follower is next, through its error amplifier's voltage noise,
which the mixer's 5 kohm turns into current. Each rppd resistor gives its full thermal noise
in `.noise` (ratio 1.000 at every corner, checked by the bench).

The model also shows where the shape rows are lost (`python3 tools/model_shape.py`, kept in
`doc/model_shape.md`). Tuned to 2 MHz by its OTA gm, it spreads the shape at 4 times f-3dB from
-1.73 dB at slow to +3.63 dB at fast, wider than the transistors' -1.48 to +1.72 dB but in the
same order. With the follower fitted at tt put into the slow model, that figure moves by
1.7 dB, and with the OTA's dynamics of tt by 1.4 dB, while the capacitors of tt move it by
0.2 dB. The excess delay of the followers and OTAs moves with the corner. A least-squares
search over the capacitors of both sections at tt still leaves 1.7 dB between the model and
the prototype at tt, and 4.4 dB at slow.

## 9. The drawn Q = 1.31 section

`layout/biquad_hq.tcl` draws the section in Magic from the kit's device generators
(`make layout`). The OTA input pairs, the PMOS load and copy groups, the NMOS mirror groups
and the follower's three-way mirror are common-centroid, with dummies at the ends of matched
rows. C1 and C2 are interleaved by column in one array of equal units, with a dummy column at
each side and a substrate ring round it. The figures below come from `signoff run
signoff/biquad_hq.toml` and from `make rules` (`tools/layout_rules.py`) on the built GDS.

| Figure | Value |
| --- | --- |
| Area | 0.525 mm2 |
| DRC, LVS, PEX | pass |
| Passband gain of the section alone at 100 kHz, four corners | 0.011 to 0.026 dB |
| Largest distance of an N+ area outside a well to a substrate tie (LU.b, 20 um) | 14.28 um |
| Smallest space beside a wide line on Metal5 over a run above 10 um (0.6 um) | 2.00 um |
| Wide lines on Metal1 to Metal4 and TopMetal2 | none |

The inner nets run on their own tracks to a trunk at each cell's edge and carry 60 to 220 fF
of wiring each (`python3 tools/wire_loads.py` on the extracted netlist), 5 to 20 times the
first estimates. The schematic cells now carry those extracted values. Measured against the
rule text, the kit's own deck was found to miss a space between two wide Metal1 lines and an
N+ strip that reaches beyond 20 um of a tie at one end only; `tools/layout_rules.py`
measures both.

The drawn section is held against its schematic (with the wire estimates) in the whole
channel at code 12. The extracted figures come from `tools/curves.py response`, the schematic
ones from `python3 tools/response.py --corner CORNER`.

| Corner | f-3dB, schematic (MHz) | f-3dB, extracted (MHz) | 8 MHz attenuation, schematic / extracted (dB) | Shape at 4 x f-3dB, schematic / extracted (dB) |
| --- | --- | --- | --- | --- |
| tt | 2.1770 | 2.1271 | 46.3 / 45.7 | -2.13 / -0.26 |
| slow | 1.7273 | 1.6810 | 56.8 / 55.4 | -1.71 / +0.23 |
| fast | 2.6974 | 2.6468 | 37.0 / 36.9 | -2.84 / -1.08 |
| cold | 2.0401 | 1.9848 | 48.1 / 47.4 | -0.84 / +1.09 |

The extracted section is 2.3 to 2.7 % lower in f-3dB, because the extraction adds couplings
between the section's nets (313 fF at tt, the model bench's hq_coupling_ff) and wiring inside
the blocks that the estimates carry only to ground.

![Layout of biquad_hq, drawn by tools/layout_png.py from build/layout/biquad_hq.gds](biquad_hq_layout.png)

## 10. Block records at typical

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
in the block parameters of `doc/model.md`. At tt the input follower (45 uA) has a current gain
of 0.99922 and an input impedance of 67 ohm at 100 kHz and 1151 ohm at 2 MHz, and the OTA has
252.8 uS at 31.43 uA with an exponent of 0.675 and an output pole at 20.5 MHz.

The block records above were made on the cells of the first release, before the offset
and crossing work, and are kept as they were run. A fit of each section alone on its complex
response follows the phase of the loop delay, and the capacitors set from it left the
channel's transition band 3.4 dB short of the prototype at 2 and 4 times f-3dB. The
capacitors are now fitted on the magnitude of the whole channel, from 0.5 to 4 times f-3dB,
with the extracted Q = 1.31 section in place (`python3 tools/channel_fit.py
--section-netlist EXTRACTED --evaluations 8`, tt, default code). C1 and C2 of that section
share one MIM unit of 27.49 um in an array of 20 and 16 units.

| Section | C1 | C2 | MIM ratio sqrt(C1/C2) |
| --- | --- | --- | --- |
| biquad_lq | 4.6 pF | 50.4 pF | 0.302 |
| biquad_hq | 22.8 pF | 18.2 pF | 1.118 |

## 11. What the port changed

The published circuit runs on plus and minus 1 V in a 0.25 um process with ideal-like
current followers. The port changed the following, each for the reason given.

| Change | Reason |
| --- | --- |
| One supply of 3.0 to 3.6 V with a VREF of VDD/2 | the receiver has one supply; every signal node sits at VREF |
| Regulated common-gate follower with a PMOS common-gate device | one follower must hold a low input impedance and a stable loop both at the mixer and inside the biquad, and an NMOS stack does not fit in VDD/2 at 3.0 V and -20 C |
| Inverting follower with the OTA outputs exchanged | one mirror less in the signal path; the DC gain stays +1 |
| Triode-degenerated OTA pair | linearity at 105 mV swing and a gm that follows the tail current |
| Lead capacitors across the mirrors' degeneration and the pair's triode degeneration, cascode gates of the follower's mirror on a source follower | the offset budget sets long, degenerated mirrors, whose poles gave each integrator about 13 ns of delay; delay raises Q in proportion to frequency, so capacitors set against it hold the shape near f0 only. The leads cut it to 4 to 7 ns at the same device areas |
| Capacitors fitted on the channel's magnitude response over the corners | the delay left, with the extracted wiring, still raises both sections' Q |
| 5-bit tail-current DAC | process, supply and temperature move f0 by -20 to +27 % |
| Local VREF filter of 10 kohm and 10 pF in each section | an 8 MHz signal on a shared VREF would reach every OTA |

## 12. Crossings

Each block's shortest bench was run once at the crossings below, outside CI, by `python3
tools/crossings.py all` on the schematic cells with nominal devices. The table gives the
worst figure of each case, and `doc/crossings.md` holds every figure with its command.

| Case | Condition | Worst figure | Held to | Met |
| --- | --- | --- | --- | --- |
| headroom | slow and cold at code 31 | 92 mV of Vds - Vdsat on the DAC cascode XMPC0 at slow, 125 mV elsewhere | 100 mV aim | no |
| fast_hot | ff MOS, best-case passives, 3.0 V, 85 C | chosen code 5, 2.012 MHz, 50.4 dB at 8 MHz | trimmed rows | yes |
| passives | ss MOS with best-case passives, ff MOS with worst-case | 1.981 to 1.996 MHz after trim | trimmed rows | yes |
| mixer_cap | mixer of 2 and 20 pF | 2.213 MHz at tt, default code, 20 pF; 49.3 deg of loop margin at fast | f3db_default (5 pF), cf_loop_pm | no (f-3dB) |
| iout_window | IOUT returned to VREF +- 0.25 V | offset shift within 0.006 uA, f-3dB unchanged | offset_systematic | yes |
| tones | 20 uA at 8 and 16 MHz | output shift -0.067 uA at fast, input device at 18.8 uA or more | 0.5 uA aim, class A | yes |
| overload | 40 uA at 200 kHz, then removed | back within 1 uA in 0.344 us | printed | yes |
| bias_loss | IBIAS absent, or CODE4 open, then restored | Z1 and Z2 of both sections at a rail; back in 5.0 us | defined state, powerup | no (state) |

## 13. Open items

Every row not met stands in `signoff/pending`, which CI prints.

| Item | Figure | Reason |
| --- | --- | --- |
| Shape at 2 x f-3dB | 0.28 to 1.12 dB | excess delay of the followers and OTAs moves with the corner (section 8); three fits and the model analysis recorded |
| Shape at 4 x f-3dB | -1.48 to +1.72 dB | the same |
| Passband droop, no row | 0.93 dB at half f-3dB, tt | the same delay, taken out by the fit near f-3dB only |
| Dynamic range, stretch | 55.2 to 57.0 dB | OTA noise current grows with gm; the swing on Z is limited by THD |
| IBIAS absent | Z at VSS, 5 us recovery | the followers' error amplifiers lose their bias |
| DAC cascode at slow, code 31 | 92 mV of Vds - Vdsat | against 100 mV aimed for; it stays saturated |
| Mixer of 20 pF at the default code | 2.213 MHz at tt | the chosen code takes it back |

The two shape rows carry their three attempt records and the model's shape record (in
`doc/records/` and `doc/model_shape.md`), so they are printed as unmet and may stand at a
release. The shape rows need the followers' and OTAs' excess delay about three times lower. Their
mirrors are long because the offset budget sets their area, and offset comes first in this
receiver, so that step is left to a release that revisits the offset budget.

A release run (`signoff run signoff/bbf.toml --release`, on a clean clone of this release's
configuration) ended SIGNOFF OPEN with 19 of 21 spec items and every fault caught, because the
two shape rows still count as open, so this release is not signed off.
