# bbf design failures

Each entry gives what failed, its cause and the fix, with the run that showed it.

## 1. Bias DAC reference settled at a false operating point

The first bias_dac biased its NMOS cascode gate from the top of an rppd resistor, so
the IBIAS pin drove only gates and that resistor. With the output loads attached,
ngspice found an operating point with IBIAS near -4.7e16 V and printed no error
(block run of `benches/block/bias_dac_codes.sp` at tt). The rppd model of the kit can
reach such a solution where a node has no other DC path. The reference was changed to
a plain stacked NMOS diode at the pin, which converges at every corner.

## 2. Inline comments written with an asterisk

Device comments written as ` * reason` after the last parameter are not comments in
ngspice. A short line failed with an error, but a full device line parsed and gave a
wrong operating point without one. Every cell now uses ` ; ` for a comment beside a
device.
