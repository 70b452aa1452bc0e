# bbf: current-mode fourth-order Butterworth baseband filter

bbf is the baseband channel filter of a direct-conversion receiver on IHP SG13G2. It takes
the current of a passive mixer at a low-impedance input and delivers the filtered current
to the next stage from a high-impedance output, with unity gain and a 2 MHz corner. One
instance serves each of the I and Q channels. The filter is two cascaded Z-copy current
follower transconductance amplifier (ZC-CFTA) biquads with Q of 0.54 and 1.31, each built
from two ZC-CFTAs and two grounded MIM capacitors. A 5-bit code sets the OTA tail currents
through a binary-weighted mirror DAC, and so tunes f0. The design uses the kit's sg13_hv
devices on one supply of 3.0 to 3.6 V, from -20 to 85 C.

The code comes from the companion block bbf_tune, which tunes the I channel itself at
power-up and on request and holds the result on VDD for both channels. It injects a square
wave of test current into the I channel, senses the output on a resistor, and a
successive-approximation search keeps the largest code whose 2 MHz peak lies below 0.925 of
a reference step taken at code 31. Its logic runs on a second supply VDDD of 1.2 V.

## 1. Block diagram

The channel and the tuning loop are built as shown below.

```
                                        CLKREF 16 MHz, RESETN, TUNE (VDDD 1.2 V)
                                                  |
                  +-------------------------------v---------------------------+
                  | bbf_tune  tune_sar (SystemVerilog, VDDD) -> lvl_up x 13    |
                  |           tune_inj: +-10 uA square wave, dump on VD       |
                  |           tune_sense: R_S 10k, VL follower, comparator    |
                  |           tune_por: VDD and IBIAS -> READY                |
                  |           tune_hold: code register, TUNED, mux (VDD)      |
                  +--+--------------------+------------------------+--------+-+
                     | test current        | TCODE[4:0] (both      | IOUT_I  | OUT_I
                     v                     v channels)             ^         v
             VREF   IIN_I  IBIAS    CODE[4:0]                      |     next stage
               |      |      |         |                           |
               |   +--+------+---------+-------------------------------------+
               |   | bias_dac: IT1..IT4 = 0.816 uA x (27 + code),            |
               |   |           IC1..IC4 = 7.5, 7.5, 5, 5 uA (fixed)          |
               |   +----+--------------------+--------------------------------+
  mixer        |        | IT1,2 IC1,2        | IT3,4 IC3,4
  Norton  IIN  v   +----v-------------+  +---v--------------+     IOUT
  5k || 5p --->+-->| biquad_lq        |->| biquad_hq        |------> bbf_tune IOUT_I
                   | Q = 0.54         |  | Q = 1.31, drawn  |        (OUT_I to the next
                   | 2 x zc_cfta      |  | 2 x zc_cfta      |         stage, 200 ohm + 1 pF)
                   | C1 7.5p C2 45.8p |  | C1 26.3p C2 17.6p|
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
| VREF | input | VDD/2 reference, gates only, carries no signal return |
| IBIAS | input | bias current, 10 uA into the pin |
| CODE0..CODE4 | input | static tuning code, CMOS levels, CODE0 the LSB |
| VDD, VSS | supply | 3.0 to 3.6 V |

The default code is 12. The pins of `bbf_tune` are listed below.

| Pin | Direction | Function |
| --- | --- | --- |
| CLKREF | input | 16 MHz reference clock, VDDD levels |
| RESETN | input | reset of the logic, active low, VDDD levels |
| TUNE | input | a rising edge starts a run, VDDD levels |
| DONE, BUSY | output | the last run has finished, a run is in progress (trial codes reach both channels) |
| TUNED | output | the result register holds a code, VDD levels |
| AUTO | input | high: the channels take the tuned code, low: CODE_IN |
| CODE_IN0..4 | input | code used while AUTO is low or before the first run, VDD levels |
| TCODE0..4 | output | code to the CODE pins of both channels |
| IIN_I | output | test current into the I channel's IIN during a run |
| IOUT_I, IOUT_Q | input | outputs of the I and Q channels |
| OUT_I, OUT_Q | output | the channels' outputs to the next stage, through equal series switches |
| IBIAS | input | the tuner's own bias current, 10 uA into the pin |
| VREF | input | VDD/2 reference, gates only, carries no signal return |
| VDD, VDDD, VSS | supply | 3.0 to 3.6 V, 1.08 to 1.32 V |

The held code follows the temperature of the run. At a fixed code f-3dB falls by about
0.13 % per degree, so the receiver must run TUNE again, between packets, whenever the die
temperature has moved by more than 20 C since the last run.

## 3. Results

The figures below come from `signoff run signoff/bbf.toml` on the cells of commit 388eec0
(run folder build/signoff/bbf of a clean clone, the run of `.ci/run`), with the transistor
schematics of cf, bota, bias_dac, biquad_lq and the tuner's cells carrying estimated wire
loads, the extracted layout of biquad_hq (capacitance only), and the tuning logic through
d_cosim. The model rows come from the bench `model` of the same run, whose model is built
from block runs at each corner. The datasheet in `doc/datasheet.md` gives every corner.

The summary below gives the worst corner of each row, all from that run except the tuning
loop's rows and the followers' margins, which come from `signoff sim` runs of the benches
`tune` and `tune_loop` at the four corners on the cells with the comparator's repair
(datasheet, section 10.1).

| Row | Bench | From | Limit | Result | Worst at |
| --- | --- | --- | --- | --- | --- |
| -3 dB frequency, default code 12 | `ac` | transistors, Q = 1.31 section extracted | 1.8 to 2.2 MHz | 1.994 MHz | tt |
| -3 dB frequency, chosen code | `trim` | transistors, Q = 1.31 section extracted | 1.84 to 2.16 MHz | 1.981 to 2.005 MHz | fast (code 2), slow (code 27) |
| Passband gain at 100 kHz | `trim` | transistors, Q = 1.31 section extracted | +-0.5 dB | -0.013 dB | fast |
| Attenuation at 8 MHz, section extracted | `trim` | transistors, Q = 1.31 section extracted | at least 35 dB | 47.2 dB | cold |
| Largest code step | `codes` | transistors, Q = 1.31 section extracted | at most 3 % | 2.85 % | fast |
| f-3dB at code 0 and at code 31 (project rows) | `codes` | transistors, Q = 1.31 section extracted | at most 1.90 MHz, at least 2.10 MHz | 1.875 MHz, 2.108 MHz | fast, slow |
| THD at 200 kHz, 20 uA peak | `thd` | transistors, Q = 1.31 section extracted | at most 1 % | 0.347 % | fast |
| Output offset, mean +- 3 sigma of 40 samples | `idle` | transistors, Q = 1.31 section extracted | +-2.5 uA | -1.71 to +1.46 uA | tt |
| Output offset at slow, fast, cold (project row) | `idle` | transistors, Q = 1.31 section extracted | +-2.5 uA | -1.86 to +1.68 uA | fast |
| Output offset, nominal devices (project row) | `idle` | transistors, Q = 1.31 section extracted | +-0.3 uA | -0.168 uA | cold |
| f-3dB spread, sigma over mean, 40 samples | `ac` | transistors, Q = 1.31 section extracted | at most 2 % | 0.44 % | tt |
| f-3dB spread for I/Q match (project row) | `ac` | transistors, Q = 1.31 section extracted | at most 0.5 % | 0.44 % | tt |
| Supply current | `idle` | transistors, Q = 1.31 section extracted | at most 2.4 mA | 1.517 mA | tt |
| Follower loop phase margin, each follower with its section's outer loop open, mixer 5 and 20 pF | `loop` | transistors, Q = 1.31 section extracted | at least 45 deg | 54.3 deg | fast |
| Power-up settling | `powerup` | transistors, Q = 1.31 section extracted | at most 20 us | 5.89 us | slow |
| Passband peak (project row) | `ac` | transistors, Q = 1.31 section extracted | at most 0.5 dB | 0.295 dB | fast |
| Passband against the prototype, 0.1 to 0.9 x f-3dB (project row) | `trim` | transistors, Q = 1.31 section extracted | +-0.5 dB | 0.477 dB | slow |
| Shape at 2 x f-3dB against the prototype (project row) | `trim` | transistors, Q = 1.31 section extracted | +-1 dB | 0.935 dB | cold |
| Shape at 4 x f-3dB against the prototype (project row) | `trim` | transistors, Q = 1.31 section extracted | +-1 dB | -1.36 dB, missed | slow |
| Highest response from 2 x f-3dB to 100 MHz, code 31 (project row) | `codes` | transistors, Q = 1.31 section extracted | at most -20 dB | -23.5 dB | cold |
| Tone after power-up (project row) | `powerup` | transistors, Q = 1.31 section extracted | +-0.5 dB | -0.023 dB | slow |
| Output after power-up against the operating point (project row) | `powerup` | transistors, Q = 1.31 section extracted | +-0.1 uA | below 0.0001 uA | every corner |
| Supply after power-up against the operating point (project row) | `powerup` | transistors, Q = 1.31 section extracted | +-5 % | 0.0002 % | slow |
| Model against transistors, f-3dB at code 12 | `model` | model against transistors, section extracted | +-3 % | +0.13 to +1.04 % | slow |
| Model passband gain at 100 kHz (project row) | `model` | model | +-0.5 dB | -0.025 dB | slow |
| Dynamic range (stretch, model) | `model` | model | at least 60 dB | 55.8 to 57.2 dB, missed | slow |
| -3 dB frequency at the tuning loop's code, and its 4 % aim (project row) | `tune` | transistors, Q = 1.31 section extracted, tuner cells, logic through d_cosim | 1.84 to 2.16 MHz, aim 1.92 to 2.08 MHz | 1.963 to 1.994 MHz (codes 12, 26, 2, 16) | cold |
| Start-up to DONE | `tune` | as above | at most 60 us | 41.39 to 42.64 us | cold |
| DONE rises in the run (project row) | `tune` | as above | 1 | 1 | every corner |
| Tuner supply from VDD after DONE (project row) | `tune` | as above | at most 20 uA | 5.57 to 10.34 uA | fast |
| Channel output with the idle tuner against the channel alone (project row) | `tune` | as above | +-0.1 uA | within 0.0003 uA | slow |
| Drift of f-3dB at the held code (project row) | `tune` | transistors, Q = 1.31 section extracted | +-0.17 %/C | -0.143 %/C at slow, -0.127 %/C at cold | slow |
| Phase margin of the VL and VD followers, I channel in place, five states of a run | `tune_loop` | transistors, Q = 1.31 section extracted, tuner cells | at least 45 deg | 53.4 deg | fast |
| Detector reading's rise and margin over K (project rows) | `codes` | transistors, Q = 1.31 section extracted | at least 0.003 each | 0.0178 and 0.0343 | slow, cold |
| Logic testbench failures, reset unknowns | `logic`, `logic_reset` | Icarus | 0 | 0 and 0 | |
| Flow violations, slack at slow and fast with 5 % derate | `flow` | routed logic, OpenSTA | 0, at least 0 ns | 0, 0.629 ns and 0.233 ns | fast |

The loop chose the code that the detector's readings call for at tt and fast, and one code
low at slow (26 against 27) and at cold (16 against 17), inside the 4 % aim (datasheet,
section 10.1). Each `tune`
run is a 48 us transient of the channel with the tuner and took 34 to 56 minutes a corner,
so `.ci/run` took 81 minutes on a clean clone (with three other whole-loop runs sharing the
cores), above its 30-minute aim (bbf design failures, note 43).

The run ended SIGNOFF OPEN. The 4 x shape row misses at slow and stands on the pending list
with five recorded techniques, because the integrator delay still moves over the corners
more than one set of capacitors can follow. The THD row now has
margin at fast after the OTA's NMOS cascode repair. The drawn section alone (`signoff run
signoff/biquad_hq.toml`, extracted) ends SIGNOFF PASS on 0.689 mm2. The crossing runs are
tabled in `doc/crossings.md`. The dynamic-range row is a stretch goal and gates nothing.
Between two channels, mismatch gives a gain difference of 0.11 dB and a phase difference of
0.94 deg (1 sigma) at 1.9 MHz on the release 2 cells (`tools/iq_match.py`, tt, 40 seeds;
not rerun on the repaired OTA).

## 4. Use

Set-up needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with its XSPICE code models and
Icarus bridge (d_cosim, `ivlng`), Icarus Verilog 13, Magic, Yosys, OpenROAD with OpenSTA and
the stock OpenROAD flow under `$FLOW_HOME`, Python 3.11 with the packages of
`requirements.txt`, KLayout's Python module (`$PYTHON_EXE`), and `signoff`, the project's
sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending
list `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make main` | whole filter at typical: prints f-3dB and gain, writes `doc/response_tt.png` |
| `make check` | the tests: `pytest` on the measurement code, the layout and its rule figures, then `signoff run` on every configuration in `signoff/` |
| `make blocks` | block records of `benches/block/` at one corner (`CORNER=slow`) |
| `make layout` | the Magic layout of biquad_hq into `build/layout/`, and its LVS schematic into `build/lvs/` |
| `make rules` | LU.b and wide-line spacing measured on the built layout (`tools/layout_rules.py`) |
| `make extract` | the layout and its extracted netlist into `build/extract/` |
| `make plots` | I/Q match, datasheet curves, the model report and the model's shape analysis on the extracted section of `make extract` (`SECTION=NETLIST` names another) |
| `make readings` | the tuning detector's reading against the code at every corner and the crossed passives (`doc/readings.md`), and the logic bench's corner tables in `tests/cases/` |
| `make logic` | the tuning logic's self-checking bench and reset test in Icarus |
| `make flow` | the tuning logic through the kit's stock OpenROAD flow into `build/flow/`, with the slack at slow and fast |
| `make thd-mismatch` | THD at fast over 20 mismatch samples (`doc/thd_mismatch.md`) |
| `make start`, `make loop-start`, `make tune-loop-start` | the operating-point starts of the `ac` and `idle` decks, of the `loop` deck and of the `tune_loop` deck, after a cell or layout change |

`make check` is the test command that CI runs (`.ci/run`).

## 5. Layout of the repository

| Folder | Content |
| --- | --- |
| `cells/` | one hand-written SPICE subcircuit per block, the channel's and the tuner's |
| `rtl/` | the tuning logic in SystemVerilog |
| `flow/` | the stock OpenROAD flow's settings and constraints for the tuning logic |
| `layout/` | the Magic Tcl script that draws biquad_hq |
| `benches/` | sign-off benches (ngspice decks and Python command benches) and block records |
| `bbf/` | measurement code, block runs, the channel model and ngspice runs for the command benches |
| `tools/` | design runs outside sign-off (corner runs, fits, crossings, curves, I/Q match, model report) |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | tests of the measurement code, the logic's testbenches, planted faults, the detector tables in `tests/cases/` |
| `doc/` | datasheet, design review, failures |
