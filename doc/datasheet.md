# bbf datasheet

## 1. Description

bbf is a current-mode fourth-order Butterworth low-pass filter for the baseband of a
direct-conversion receiver on IHP SG13G2. It takes a passive mixer's current at a
low-impedance input held at VREF and returns the filtered current from a high-impedance
output with unity gain. The -3 dB frequency is 2 MHz, set by a static 5-bit code. One
instance serves each of the I and Q channels, and the same code drives both.

The Q = 1.31 section is drawn, and the channel's figures in sections 7 to 9 come from its
extracted layout (capacitance only) together with the transistor schematics of the other
blocks, whose wire loads are set from that extraction. The block records of section 5 come
from schematics. There is no model yet.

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
carries the class-A bias plus the signal from F into a wide-swing cascode NMOS mirror whose
copies drive Z and ZC. An error amplifier compares F with VREF and drives the common-gate
gate, which keeps F within a fraction of a millivolt of VREF and the input impedance near
20 ohm at 100 kHz. The follower bias is set by place: 45 uA for both followers of the first
section and 30 uA in the second section.

The OTA is an NMOS pair with split tails and two triode devices between its sources,
degenerated PMOS loads, and cascoded mirrors to its two outputs. Its gm is 251 uS at a
tail of 62.5 uA, and gm follows the tail current with an exponent of 0.68.

The bias DAC mirrors IBIAS into 32 fixed units plus binary units of 1 to 16 switched by
the code, and copies the sum to the four OTA bias pins: I_IT = 0.714 uA x (32 + code). It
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

## 5. Block records at typical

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

## 6. What the port changed

The published circuit runs on plus and minus 1 V in a 0.25 um process with ideal-like
current followers. The port changed the following, each for the reason given.

| Change | Reason |
| --- | --- |
| One supply of 3.0 to 3.6 V with a VREF of VDD/2 | the receiver has one supply; every signal node sits at VREF |
| Regulated common-gate follower with a PMOS common-gate device | one follower must hold a low input impedance and a stable loop both at the mixer and inside the biquad, and an NMOS stack does not fit in VDD/2 at 3.0 V and -20 C |
| Inverting follower with the OTA outputs exchanged | one mirror less in the signal path; the DC gain stays +1 |
| Triode-degenerated OTA pair | linearity at 105 mV swing and a gm that follows the tail current |
| Capacitors fitted on the channel's magnitude response | the follower and OTA delays, with the extracted wiring, raise both sections' Q |
| 5-bit tail-current DAC | process, supply and temperature move f0 by -20 to +27 % |
| Local VREF filter of 10 kohm and 10 pF in each section | an 8 MHz signal on a shared VREF would reach every OTA |

## 7. Results over the corners

The table below gives each row at every corner, from the runs `signoff sim signoff/bbf.toml
ac trim codes thd idle loop powerup --corner tt,slow,fast,cold --samples 0` and `signoff sim
signoff/bbf.toml idle --corner tt,slow,fast,cold --samples 40`, with biquad_hq extracted.
`signoff run signoff/bbf.toml` runs the same benches, and the f-3dB spread comes from that
run. The trim search chose codes 9, 23, 0
and 12 at tt, slow, fast and cold, so fast sits at the bottom code with 2.046 MHz.

| Row | Limit | tt | slow | fast | cold |
| --- | --- | --- | --- | --- | --- |
| f-3dB, default code (MHz) | 1.8 to 2.2 | 2.128 | | | |
| f-3dB, chosen code (MHz) | 1.84 to 2.16 | 2.011 | 2.006 | 2.046 | 1.985 |
| Gain at 100 kHz (dB) | +-0.5 | -0.033 | -0.032 | -0.032 | -0.032 |
| Attenuation at 8 MHz (dB) | at least 35 | 47.6 | 49.5 | 45.5 | 47.4 |
| Largest code step (%) | at most 3 | 2.56 | 2.63 | 2.62 | 2.60 |
| THD at 200 kHz (%) | at most 1 | 0.221 | 0.171 | 0.600 | 0.197 |
| Offset, mean - 3 sigma and + 3 sigma (uA) | +-2.5 | -1.88, +1.79 | -1.73, +1.58 | -2.03, +2.03 | -1.88, +1.67 |
| Offset, nominal devices (uA) | +-0.3 | +0.047 | +0.002 | +0.102 | -0.021 |
| f-3dB spread, sigma over mean, 40 samples | at most 0.02 | 0.0095 | | | |
| Supply current (mA) | at most 2.4 | 1.531 | | | |
| Follower loop phase margin, mixer 5 and 20 pF (deg) | at least 45 | 56.8 | 61.2 | 49.9 | 57.7 |
| Power-up settling (us) | at most 20 | 5.77 | 5.97 | 5.64 | 5.98 |
| Passband peak (dB) | at most 0.5 | 0.026 | 0.042 | 0.016 | 0.029 |
| Shape at 2 x f-3dB against the prototype (dB) | +-1 | 0.80 | 0.28 | 1.12 | 1.03 |
| Shape at 4 x f-3dB against the prototype (dB) | +-1 | 0.29 | -1.48 | 1.72 | 1.09 |
| Tone after power-up (dB) | +-0.5 | -0.030 | -0.047 | -0.020 | -0.033 |
| Output after power-up against the operating point (uA) | +-0.1 | 0.000 | 0.000 | 0.000 | 0.000 |
| Supply after power-up (%) | +-5 | -0.0003 | 0.0002 | -0.0002 | 0.0002 |

Blank cells are corners where the row is not judged. The offset at slow, fast and cold is a
project row, and the mismatch is drawn at each corner with the same 40 seeds. The two shape
rows miss at slow, fast and cold, because the loop delay of the extracted wiring moves with
the corner while the capacitors are fitted at tt. The offset breakdown by block and device
group is kept in `doc/offset_breakdown.txt`, with the command that made it. Of the planted
faults, the exchanged C1 and C2 of the Q = 1.31 section move f-3dB at the default code to
1.71 MHz (row f3db_default), and the textbook capacitors in the Q = 0.54 section give 3.1 to
4.1 dB of passband peak (row passband_peak).

## 8. The drawn Q = 1.31 section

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

![Layout of biquad_hq, drawn by tools/layout_png.py from build/layout/biquad_hq.gds](biquad_hq_layout.png)

## 9. Crossings

The crossing runs of `python3 tools/crossings.py all` (schematic cells, nominal devices) are
tabled in `doc/crossings.md`. Every row holds at the crossings (fast and hot at 3.0 V,
passives against transistors, IOUT at VREF +- 0.25 V, full-scale tones at 8 and 16 MHz with
an output shift below 0.07 uA, 2x overload recovering in 0.35 us) except where that table
lists a miss. With IBIAS absent the Z nodes sit at VSS, and the channel recovers in 5 us
when it returns.

## 10. Open items

Every row not met and every part not yet built stands in `signoff/pending`, which CI
prints: the two shape rows, the model with its row and fault, and the IBIAS-absent state.

![Response at tt](response_tt.png)
