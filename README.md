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
               |   |           IC1..IC4 = 7.5, 7.5, 5, 5 uA (fixed)   |
               |   +----+--------------------+------------------------+
  mixer        |        | IT1,2 IC1,2        | IT3,4 IC3,4
  Norton  IIN  v   +----v-------------+  +---v--------------+     IOUT
  5k || 5p --->+-->| biquad_lq        |->| biquad_hq        |------> next stage
                   | Q = 0.54         |  | Q = 1.31, drawn  |        (200 ohm + 1 pF)
                   | 2 x zc_cfta      |  | 2 x zc_cfta      |
                   | C1 4.6p C2 50.4p |  | C1 22.8p C2 18.2p|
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

The figures below come from the transistor schematics of cf, bota, bias_dac and biquad_lq
with wire loads set from the extraction, and from the extracted layout of biquad_hq (C only),
in the runs `signoff sim signoff/bbf.toml ac trim codes thd idle loop powerup --corner
tt,slow,fast,cold --samples 0` and `signoff sim signoff/bbf.toml idle --corner
tt,slow,fast,cold --samples 40` on the circuits committed with this table. `signoff run
signoff/bbf.toml` runs the same benches, and its tables land in `build/signoff/bbf/spec/`;
the f-3dB spread comes from that run.
The model rows come from the bench `model` of the same runs, whose model is built from block
runs at each corner. The datasheet in `doc/datasheet.md` gives every corner.

The summary below gives the worst corner of each row.

| Row | Bench | Limit | Result | Worst at |
| --- | --- | --- | --- | --- |
| -3 dB frequency, default code 12 | `ac` | 1.8 to 2.2 MHz | 2.128 MHz | tt |
| -3 dB frequency, chosen code | `trim` | 1.84 to 2.16 MHz | 1.985 to 2.046 MHz | fast (code 0), cold |
| Passband gain at 100 kHz | `trim` | +-0.5 dB | -0.033 dB | tt |
| Attenuation at 8 MHz, section extracted | `trim` | at least 35 dB | 45.5 dB | fast |
| Largest code step | `codes` | at most 3 % | 2.63 % | slow |
| THD at 200 kHz, 20 uA peak | `thd` | at most 1 % | 0.60 % | fast |
| Output offset, mean +- 3 sigma of 40 samples | `idle` | +-2.5 uA | -1.88 to +1.79 uA | tt |
| Output offset at slow, fast, cold (project row) | `idle` | +-2.5 uA | -2.03 to +2.03 uA | fast |
| Output offset, nominal devices (project row) | `idle` | +-0.3 uA | +0.10 uA | fast |
| f-3dB spread, sigma over mean, 40 samples | `ac` | at most 2 % | 0.95 % | tt |
| Supply current | `idle` | at most 2.4 mA | 1.531 mA | tt |
| Follower loop phase margin, mixer 5 and 20 pF | `loop` | at least 45 deg | 49.9 deg | fast |
| Power-up settling | `powerup` | at most 20 us | 5.98 us | cold |
| Passband peak (project row) | `ac` | at most 0.5 dB | 0.042 dB | slow |
| Shape at 2 x f-3dB against the prototype (project row) | `trim` | +-1 dB | +1.12 dB, missed | fast |
| Shape at 4 x f-3dB against the prototype (project row) | `trim` | +-1 dB | -1.48 to +1.72 dB, missed | slow, fast |
| Tone after power-up (project row) | `powerup` | +-0.5 dB | -0.047 dB | slow |
| Output after power-up against the operating point (project row) | `powerup` | +-0.1 uA | 2e-6 uA | cold |
| Supply after power-up against the operating point (project row) | `powerup` | +-5 % | 0.0003 % | tt |
| Model against transistors, f-3dB at code 12 | `model` | +-3 % | +1.49 to +2.02 % | slow, cold |
| Model passband gain at 100 kHz (project row) | `model` | +-0.5 dB | -0.048 dB | slow |
| Dynamic range (stretch, model) | `model` | at least 60 dB | 55.2 to 57.0 dB, missed | slow |

The drawn section alone (`signoff run signoff/biquad_hq.toml`, extracted) passes DRC and LVS
and gives a passband gain of 0.011 to 0.026 dB over the four corners (row section_gain),
on 0.525 mm2. The two shape rows are missed because the excess delay of the followers and
OTAs moves with the corner (the model's analysis is in the datasheet), and they stand on the
pending list with their figures. The crossing runs are tabled in `doc/crossings.md`. The
dynamic-range row is a stretch goal and gates nothing. Between two channels, mismatch gives a
gain difference of 0.21 dB and a phase difference of 2.6 deg (1 sigma) at 1.9 MHz
(`tools/iq_match.py`, tt, 40 seeds).

## 4. Use

Set-up needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Magic, Python 3.11 with the packages of
`requirements.txt`, KLayout's Python module (`$PYTHON_EXE`), and `signoff`, the project's sign-off command. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending
list `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make main` | whole filter at typical: prints f-3dB and gain, writes `doc/response_tt.png` |
| `make check` | the tests: `pytest` on the measurement code, the layout and its rule figures, then `signoff run` on every configuration in `signoff/` |
| `make blocks` | block records of `benches/block/` at one corner (`CORNER=slow`) |
| `make layout` | the Magic layout of biquad_hq into `build/layout/`, and its LVS schematic into `build/lvs/` |
| `make rules` | LU.b and wide-line spacing measured on the built layout (`tools/layout_rules.py`) |
| `make plots SECTION=NETLIST` | I/Q match, datasheet curves, the model report and the model's shape analysis on the extracted section (`signoff extract signoff/biquad_hq.toml --to DIR` gives the netlist) |

`make check` is the test command that CI runs (`.ci/run`).

## 5. Layout of the repository

| Folder | Content |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit per block |
| `layout/` | the Magic Tcl script that draws biquad_hq |
| `benches/` | sign-off benches (ngspice decks and Python command benches) and block records |
| `bbf/` | measurement code, block runs, the channel model and ngspice runs for the command benches |
| `tools/` | design runs outside sign-off (corner runs, fits, crossings, curves, I/Q match, model report) |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | tests of the measurement code, planted faults |
| `doc/` | datasheet, design review, failures |
