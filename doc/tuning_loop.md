# bbf_tune: on-chip f0 tuning loop

## 1. Design

The tuning loop sets the 5-bit code of both channels from a measurement of the I channel
itself. During a run a square-wave test current of +-I_T (10 uA) enters the I channel's IIN,
and IOUT_I is steered onto a sense resistor R_S (10 kohm, rppd) returned to a local VREF
follower (node VL). The loop decides on magnitude against a reference step of the same test
current taken at code 31, where the channel is fastest, so the offsets of the channel and
the sense path cancel.

The detector is phase-free. The comparator is auto-zeroed while its input capacitor follows
the sense node during the high half of the reference, and the auto-zero opens at the end of
the last CLKREF cycle of that half (design review R31). The comparator input then carries
the sense node less the reference high level VRH, and a set-reset latch behind the
comparator records whether the sense node ever rises above VRH. The reference runs with the
test current scaled to K = 37/40 = 0.925 (37 of 40 source units on, signal KREF), so one
threshold serves the whole search.

Because the 2 MHz response to a square wave holds odd harmonics only, its peak and trough
lie symmetrically about the output's DC level, which is also the midpoint of the reference
levels. The sense node rises above VRH exactly when the peak-to-trough of the 2 MHz output
exceeds K times the reference step. The reading is the peak of the 2 MHz output over its
DC level, divided by the reference half step I_T x R_S x |H(0)|. It rises with the code at
every corner, because every harmonic of the output grows with f0, and it does not depend on
the channel's phase (design review R28, R29).

The SAR keeps the largest code whose reading lies below K. K = 0.925 sits half of the
code-0 step above |H| = 0.9003 for the fundamental, so the chosen f-3dB centres on 2 MHz
(design review R16).

## 2. Signals

The logic `tune_sar` runs from CLKREF (16 MHz) on VDDD. Its ports are listed below.

| Port | Direction | Function |
| --- | --- | --- |
| CLK | input | CLKREF, 16 MHz |
| RESETN | input | asynchronous reset, active low |
| READY | input | VDD present and IBIAS present, from tune_por through lvl_down (two-flop synchroniser) |
| TUNE | input | a rising edge starts a run, also during a run (two-flop synchroniser) |
| DEC | input | detector latch, 1 when the sense node rose above VRH (two-flop synchroniser) |
| CODE[4:0] | output | trial code while BUSY, the result at LOAD |
| TP | output | test current polarity, 1 sources I_T into IIN |
| KREF | output | 1 scales the test current to 37/40 (reference) |
| EN | output | injection, sense path and comparator on |
| STEER | output | IOUT_I onto R_S in place of OUT_I |
| AZ | output | comparator auto-zero closed while 1 |
| CLR | output | detector latch held clear while 1 |
| BUSY | output | a run is in progress, trial codes reach both channels |
| LOAD | output | one-cycle pulse that loads CODE into tune_hold |
| DONE | output | the last run completed, low again when a new run starts |

The sequence of a run is given below in CLKREF cycles (62.5 ns).

| Phase | Cycles | CODE | TP | KREF | AZ | CLR |
| --- | --- | --- | --- | --- | --- | --- |
| settle after EN | 64 | 31 | f_L = CLK/64, high first | 1 | 1 | 1 |
| reference, two f_L periods | 128 | 31 | f_L | 1 | 1 until the end of cycle 95, then 0 | 1 |
| each bit, MSB first: settle | 48 | trial | f_T = CLK/8, continuous | 0 | 0 | 1 |
| each bit: window, four f_T periods | 32 | trial | f_T | 0 | 0 | 0 |
| each bit: decision | 3 | trial | f_T | 0 | 0 | 0 |
| load | 1 | result | 0 | 0 | 0 | 1 |

EN, STEER and BUSY are high from the first cycle of a run through the LOAD cycle and fall
with it. CODE changes to the result on the edge that raises LOAD and then holds, so
tune_hold writes while LOAD is high. A bit is kept when DEC reads 0 at the decision: DEC
enters its synchroniser at the end of the first decision cycle and is applied at the end of
the third. TP runs freely from the first bit, high first, across the bit boundaries, so each
bit starts at another TP phase. DONE rises with LOAD and falls when the next run starts. A
run takes 608 cycles (38.0 us).

The first run starts when READY rises after reset, on the third CLK edge, and later runs on
a rising edge of TUNE. A TUNE that arrives while READY is low starts a run when READY rises,
and READY falling and returning while idle starts nothing. READY falling while BUSY aborts
the run on the third edge, and the run starts again when READY returns. RESETN is released
through a two-flop synchroniser. Between runs TP, KREF, EN, STEER, AZ, BUSY and LOAD are low,
CLR is high and CODE holds the last loaded code (0 after reset).

## 3. Cells

The auto-zero opens on the same CLK edge as TP falls at the end of the reference's high
half. The channel answers that edge only after its own delay, so the stored level is the
settled one. BUSY leaves bbf_tune on VDD levels after its lvl_up, and DONE leaves on VDDD
levels straight from the logic. AUTO low passes CODE_IN to TCODE also while BUSY is high.
The tuner's only IBIAS diode is in tune_por. The source gates of tune_inj and the bias of
tune_sense sit on that line and are never switched, because switching them drew their
charge from IBIAS at every EN rise and dropped READY; EN opens series switches in the
sources instead.

The analog cells are listed below. Every line into a VDD cell passes a lvl_up, and DEC and
READY return through lvl_down.

| Cell | Ports | Function |
| --- | --- | --- |
| `tune_inj` | IIN TP KREF EN IBIAS VD VDD VSS | PMOS and NMOS sources of 40 units (I_T = 10 uA), steered by TP into IIN or into the dump node VD, which a VREF follower of its own (a second tune_sense_follower) holds; KREF turns 3 units of each off |
| `tune_sense` | IOUT_I IOUT_Q OUT_I OUT_Q STEER EN AZ CLR IBIAS VREF VL DEC VDD VSS | equal series switches, R_S to the local VREF follower, auto-zeroed comparator and detector latch (cells tune_sense_core, tune_sense_follower, tune_sense_stage) |
| `tune_por` | IBIAS READY PORN VDD VSS | VDD power-on detect (PORN) and a sensed IBIAS mirror current, READY needs both |
| `tune_hold` | LOAD D0..D4 AUTO CODE_IN0..4 BUSY PORN TCODE0..4 TUNED VDD VSS | result register and TUNED flag on VDD, cleared by PORN, and the code mux (cells tune_hold_bit, tune_hold_mux) |
| `lvl_up` | A Y VDDD VDD VSS | 1.2 V to VDD, output low while VDDD is absent |
| `lvl_down` | A Y VDDD VDD VSS | VDD to 1.2 V, input pull-down and an even number of inversions |
| `tune_sar` | CLK RESETN READY TUNE DEC CODE0..4 TP KREF EN STEER AZ CLR BUSY LOAD DONE VDDD VSS | the SystemVerilog through d_cosim, between bridges and kit standard-cell buffers on VDDD |
| `bbf_tune` | CLKREF RESETN TUNE DONE TUNED BUSY AUTO CODE_IN0..4 TCODE0..4 IIN_I IOUT_I IOUT_Q OUT_I OUT_Q IBIAS VREF VDD VDDD VSS | the above |
