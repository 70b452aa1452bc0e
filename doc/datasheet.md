# bbf datasheet

## 1. Description

bbf is a current-mode fourth-order Butterworth low-pass filter for the baseband of a
direct-conversion receiver on IHP SG13G2. It takes a passive mixer's current at a
low-impedance input held at VREF and returns the filtered current from a high-impedance
output with unity gain. The -3 dB frequency is 2 MHz, set by a static 5-bit code. One
instance serves each of the I and Q channels, and the same code drives both.

Every figure in this datasheet comes from a transistor schematic with estimated wire
loads. No block is drawn yet, so no figure comes from an extracted layout, and there is no
model yet.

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
20 ohm at 100 kHz. The follower bias is set by place: 60 uA for the input follower, 45 uA
for the second follower of the first section, 30 uA in the second section.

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

The loop delay left after the faster follower was measured by fitting each section alone
to a second-order low-pass (`python3 tools/biquad_fit.py`, tt, default code). The damping
lost to delay corresponds to an equivalent loop delay of 29.8 ns in the Q = 0.54 section
and 18.2 ns in the Q = 1.31 section. The capacitors were predistorted by that fit
(`python3 tools/biquad_fit.py --suggest`, two passes), which left both sections at
f0 = 2.000 MHz with Q of 0.5413 and 1.3066.

| Section | C1 | C2 | MIM ratio sqrt(C1/C2) | Fitted Q |
| --- | --- | --- | --- | --- |
| biquad_lq | 8.0 pF | 39.6 pF | 0.450 | 0.5413 |
| biquad_hq | 18.9 pF | 18.7 pF | 1.006 | 1.3066 |

## 6. What the port changed

The published circuit runs on plus and minus 1 V in a 0.25 um process with ideal-like
current followers. The port changed the following, each for the reason given.

| Change | Reason |
| --- | --- |
| One supply of 3.0 to 3.6 V with a VREF of VDD/2 | the receiver has one supply; every signal node sits at VREF |
| Regulated common-gate follower with a PMOS common-gate device | one follower must hold a low input impedance and a stable loop both at the mixer and inside the biquad, and an NMOS stack does not fit in VDD/2 at 3.0 V and -20 C |
| Inverting follower with the OTA outputs exchanged | one mirror less in the signal path; the DC gain stays +1 |
| Triode-degenerated OTA pair | linearity at 105 mV swing and a gm that follows the tail current |
| Capacitors predistorted for loop delay | the follower and OTA delays raise Q by about 50 % in the Q = 1.31 section otherwise |
| 5-bit tail-current DAC | process, supply and temperature move f0 by -20 to +27 % |
| Local VREF filter of 10 kohm and 10 pF in each section | an 8 MHz signal on a shared VREF would reach every OTA |

## 7. Sign-off results

The table below gives each row at every corner, from the same sign-off run
(`signoff run signoff/bbf.toml`, schematic). The trim search chose codes 11, 26, 0 and 16
at tt, slow, fast and cold.

| Row | Limit | tt | slow | fast | cold |
| --- | --- | --- | --- | --- | --- |
| f-3dB, default code (MHz) | 1.8 to 2.2 | 2.040 | | | |
| f-3dB, chosen code (MHz) | 1.84 to 2.16 | 2.004 | 1.994 | 1.985 | 2.015 |
| Gain at 100 kHz (dB) | +-0.5 | -0.013 | -0.013 | -0.015 | -0.012 |
| Attenuation at 8 MHz (dB) | at least 35 | 44.6 | 46.7 | 43.5 | 43.7 |
| Largest code step (%) | at most 3 | 2.47 | 2.47 | 2.49 | 2.48 |
| THD at 200 kHz (%) | at most 1 | 0.172 | 0.129 | 0.590 | 0.137 |
| Offset, 3 sigma about the mean (uA) | +-2.5 | -2.41, +2.39 | | | |
| f-3dB spread, sigma over mean | at most 0.02 | 0.0119 | | | |
| Supply current (mA) | at most 2.4 | 1.587 | | | |
| Follower loop phase margin (deg) | at least 45 | 66.5 | 69.2 | 63.2 | 66.8 |
| Power-up settling (us) | at most 20 | 5.53 | 5.63 | 5.42 | 5.69 |
| Passband peak (dB) | at most 0.5 | 0.008 | 0.014 | 0.005 | 0.010 |
| Tone after power-up (dB) | +-0.5 | -0.013 | -0.020 | -0.010 | -0.014 |
| Supply after power-up (%) | +-5 | 0.0003 | 0.0002 | -0.0001 | 0.0003 |

Blank cells are corners where the row is not judged. The offset at fast, from a run of
the same bench outside the sign-off run, is 2.65 uA. Of the two planted faults, the
textbook capacitors in the Q = 1.31 section fail the passband peak row, and the swap of
its C1 and C2 is not caught, because the predistorted capacitors are nearly equal.

## 8. Open items

Every row not met and every part not yet built stands in `signoff/pending`, which CI
prints. The main ones are the model, the layout of biquad_hq, the crossing runs and the
output offset at fast. The offset row, judged at tt, read 3.24 uA with the first cut and
2.51 uA after the follower and OTA passes, and meets its limit with the enlarged follower
mirror. The same 40 samples read 2.65 uA at fast, which is over the limit.

![Response at tt](response_tt.png)
