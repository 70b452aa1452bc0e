# bbf: current-mode fourth-order Butterworth baseband filter

bbf is the baseband channel filter of a direct-conversion receiver on IHP SG13G2. It takes
the current of a passive mixer at a low-impedance input and delivers the filtered current
to the next stage from a high-impedance output, with unity gain and a 2 MHz corner. One
instance serves each of the I and Q channels. The filter is two cascaded Z-copy current
follower transconductance amplifier (ZC-CFTA) biquads with Q of 0.54 and 1.31, each built
from two ZC-CFTAs and two grounded MIM capacitors. A static 5-bit code on pins sets the OTA
tail currents through a binary-weighted mirror DAC, and so tunes f0. The design uses the
kit's sg13_hv devices on one supply of 3.0 to 3.6 V, from -20 to 85 C.

## 1. Block diagram

The channel is built as shown below.

```
             VREF   IBIAS  CODE[4:0]
               |      |       |
               |   +--+-------+-------------------------------------+
               |   | bias_dac: IT1..IT4 = 0.714 uA x (32 + code),     |
               |   |           IC1..IC4 = 10, 7.5, 5, 5 uA (fixed)    |
               |   +----+--------------------+------------------------+
  mixer        |        | IT1,2 IC1,2        | IT3,4 IC3,4
  Norton  IIN  v   +----v-------------+  +---v--------------+     IOUT
  5k || 5p --->+-->| biquad_lq        |->| biquad_hq        |------> next stage
                   | Q = 0.54         |  | Q = 1.31         |        (200 ohm + 1 pF)
                   | 2 x zc_cfta      |  | 2 x zc_cfta      |
                   | C1 8.0p C2 39.6p |  | C1 18.9p C2 18.7p|
                   +------------------+  +------------------+
   zc_cfta = cf (regulated common-gate current follower, inverting)
           + bota (NMOS pair OTA with balanced mirrored outputs)
```

## 2. Ports

The pins of the top cell `bbf` are listed below.

| Pin | Direction | Function |
| --- | --- | --- |
| IIN | input | signal current from the mixer, held at VREF |
| IOUT | output | filtered current, non-inverting, unity gain |
| VREF | input | VDD/2 reference, gates only |
| IBIAS | input | bias current, 10 uA into the pin |
| CODE0..CODE4 | input | static tuning code, CMOS levels, CODE0 the LSB |
| VDD, VSS | supply | 3.0 to 3.6 V |

The default code is 12.

## 3. Results

The figures below come from the transistor schematics (estimated wire loads, no layout yet)
in the sign-off run `signoff run signoff/bbf.toml` on the circuits committed with this table,
whose tables land in `build/signoff/bbf/spec/`. None comes from an extracted layout or a
model. Each row names its bench. The datasheet in `doc/datasheet.md` gives every corner.

The summary below gives the worst corner of each row.

| Row | Bench | Limit | Result | Worst at |
| --- | --- | --- | --- | --- |
| -3 dB frequency, default code 12 | `ac` | 1.8 to 2.2 MHz | 2.040 MHz | tt |
| -3 dB frequency, chosen code | `trim` | 1.84 to 2.16 MHz | 1.985 to 2.015 MHz | fast, cold |
| Passband gain at 100 kHz | `trim` | +-0.5 dB | -0.015 dB | fast |
| Attenuation at 8 MHz | `trim` | at least 35 dB | 43.5 dB | fast |
| Largest code step | `codes` | at most 3 % | 2.49 % | fast |
| THD at 200 kHz, 20 uA peak | `thd` | at most 1 % | 0.59 % | fast |
| Output offset, 3 sigma of 40 samples | `idle` | +-2.5 uA | -2.41 to +2.39 uA | tt |
| f-3dB spread, sigma over mean, 40 samples | `ac` | at most 2 % | 1.19 % | tt |
| Supply current | `idle` | at most 2.4 mA | 1.587 mA | tt |
| Follower loop phase margin | `loop` | at least 45 deg | 63.2 deg | fast |
| Power-up settling | `powerup` | at most 20 us | 5.69 us | cold |
| Passband peak (project row) | `ac` | at most 0.5 dB | 0.014 dB | slow |
| Tone after power-up (project row) | `powerup` | +-0.5 dB | -0.020 dB | slow |
| Supply after power-up against the operating point (project row) | `powerup` | +-5 % | 0.0003 % | cold |
| Model against transistors | `model` | +-3 % | not built | |
| Dynamic range (stretch, model) | `model` | at least 60 dB | not built | |

The attenuation row is to be judged with the Q = 1.31 section drawn and extracted. Until
then it is judged on the schematic, and the layout stands on the pending list. The offset
row is judged at tt, where sign-off draws its samples. The same 40 samples give 2.65 uA at
fast (`signoff sim signoff/bbf.toml idle --corner fast`), which is on the pending list.
The dynamic-range row is a stretch goal and gates nothing.

## 4. Use

Set-up needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending
list `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make main` | whole filter at typical: prints f-3dB and gain, writes `doc/response_tt.png` |
| `make check` | the tests: `pytest` on the measurement code, then `signoff run` on every configuration in `signoff/` |
| `make blocks` | block records of `benches/block/` at one corner (`CORNER=slow`) |

`make check` is the test command that CI runs (`.ci/run`).

## 5. Layout of the repository

| Folder | Content |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit per block |
| `benches/` | sign-off benches (ngspice decks and Python command benches) and block records |
| `bbf/` | measurement code and ngspice runs for the command benches |
| `tools/` | design runs outside sign-off (corner runs, biquad fit, response plot) |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | tests of the measurement code, planted faults |
| `doc/` | datasheet, design review, failures |
