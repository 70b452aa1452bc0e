# Response shape, attempt 5: triode lead under the integrating capacitors

After the delay cut of attempt 4, each integrator still carries 5.1 ns (Q = 0.54 section) and
6.1 ns (Q = 1.31 section) of excess delay at tt, code 12. This attempt puts a lead under
every integrating capacitor, as the plan allows for what remains (architecture, section 8.1,
and design review R13). The MIM bottom plates of C1 and C2 go to their own nodes (B1, B2),
which return to VSS through a triode sg13_hv_nmos device (XL1, XL2) of L = 1 um. Its gate
sits on a diode (XRD1, XRD2) at the input pair's current density, fed through a PMOS mirror
from a quarter copy of the tail current of the OTA that reads the node (XRT1, XRP1, XRQ1), so
the lead sees the same overdrive as the pair's triode degeneration and its Rz follows that
OTA's 1/gm. The lead widths were set so that Rz*C equals the integrator delay at tt, code 12,
from the delay record (`python3 tools/delays.py --record`). The new bottom-plate nets carry
wire estimates of 100 to 450 fF in the cell files, set without a drawing.

The capacitors were then refitted on the channel's magnitude from 0.1 to 4 times f-3dB over
tt, slow, fast and cold at their chosen codes and the two crossed passive cases at a weight of
0.3, on the schematic with estimated wire loads, in two passes with the lead widths rescaled
in between to keep Rz*C on the tt delay:

    python3 tools/channel_fit.py --case tt --case slow/26 --case fast/3 --case cold/17 \
        --case slow:res=bcs,cap=bcs/12@0.3 --case fast:res=wcs,cap=wcs/17@0.3 \
        --tie biquad_hq -j 2 --evaluations 12 --out build/lead_fit
    python3 tools/channel_fit.py (same cases) --evaluations 8 --out build/lead_fit2

The trial circuit is not part of the cells. It is kept beside this record as
doc/records/shape_5_triode_lead.patch, which applies to commit 44a78a1 (`git apply`) and
also lets `tools/biquad_fit.py` find the capacitors on the new bottom-plate nodes. The lead
and capacitor values that result are listed below (tt, code 12).

| Integrator | Lead | Rz (ohm) | C | Rz*C (ns) |
| --- | --- | --- | --- | --- |
| Q = 0.54, first | 190 um / 1 um, 13 fingers | 575 | 2 units of 54.88 um, 9.05 pF | 5.21 |
| Q = 0.54, second | 851 um / 1 um, 61 fingers | 128 | 6 units of 66.19 um, 39.49 pF | 5.07 |
| Q = 1.31, first | 471 um / 1 um, 34 fingers | 232 | 24 units of 26.86 um, 26.08 pF | 6.05 |
| Q = 1.31, second | 295 um / 1 um, 21 fingers | 370 | 15 units of 26.86 um, 16.30 pF | 6.03 |

The drawn Q = 1.31 section has neither the leads nor the new unit size, so every figure below
comes from the schematic (`--schematic`). In the trim and codes benches that view leaves out
the Q = 1.31 section's own wire estimates, as its LVS schematic does, and keeps those of cf
and bota. The baseline row is the
circuit of commit 44a78a1 (attempt 4, capacitors fitted with the extracted section) run in
the same view, with its two section files checked out
(`git checkout 44a78a1 -- cells/biquad_lq.spice cells/biquad_hq.spice`), the LVS schematics
regenerated as `make layout` writes them, and the same trim command into build/base_sch_X.
Those capacitors were fitted with the extracted section, so in this view the baseline
chooses codes one or two steps lower, and its spread over the corners is the figure to
compare.

## 1. Lead against the delay

`python3 tools/leads.py --corner X --code N` (schematic runs) reads each lead's Rz from the
channel's operating point, C at the corner's MIM, the integrator delay as the delay record
fits it, and the local loop gain alpha*gm*Rz that the lead adds at high frequency. The
first integrator of the Q = 1.31 section reads as follows at the chosen codes.

| Figure | tt, code 12 | slow, code 26 | fast, code 3 | cold, code 17 |
| --- | --- | --- | --- | --- |
| Rz (ohm) | 231.8 | 209.6 | 253.7 | 203.9 |
| Rz*C (ns) | 6.05 | 6.01 | 5.95 | 5.84 |
| Integrator delay (ns) | 6.05 | 6.38 | 5.84 | 4.81 |
| Delay left, delay - Rz*C (ns) | 0.00 | 0.37 | -0.11 | -1.04 |

The other three integrators follow the same pattern within 0.2 ns. Rz does follow 1/gm, but
the code search restores gm/C to one value at every corner, so Rz*C at the chosen code stays
within 3.5 % over the corners. The delay spans 33 % (4.81 to 6.38 ns), mostly from the
follower, whose bias does not move with the code. The lead takes the mean delay out and
leaves its spread: 1.41 ns from slow to cold against 1.57 ns without the lead.

The local loop gain alpha*gm*Rz is set by the lead's width against the pair's degeneration
and stays nearly constant over code and corner. Its largest reading is 0.148 (first
integrator of the Q = 0.54 section, cold, code 17); at code 31 it reads 0.146, 0.144, 0.146
and 0.146 at tt, slow, fast and cold, where slow and cold carry the worst-case passives.

## 2. Sign-off benches

The table gives the trim bench at the chosen code of each corner
(`signoff sim signoff/bbf.toml trim --schematic --corner X --out build/lead_X -j 1`).

| Row | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| Chosen code | 12 | 26 | 3 | 17 |
| f-3dB (MHz) | 2.0008 | 2.0101 | 2.0122 | 2.0139 |
| Passband, largest deviation 0.1 to 0.9 x f-3dB (dB) | -0.104 | 0.272 | -0.147 | -0.171 |
| Shape at 2 x f-3dB (dB) | 0.359 | -0.536 | 1.146 | 1.207 |
| Shape at 4 x f-3dB (dB) | -0.267 | -1.385 | 0.817 | 1.306 |
| Attenuation at 8 MHz (dB) | 48.4 | 49.4 | 47.1 | 46.6 |
| Baseline: chosen code | 11 | 25 | 2 | 15 |
| Baseline: passband (dB) | 0.500 | 0.688 | 0.384 | -0.296 |
| Baseline: shape at 2 x f-3dB (dB) | -0.064 | -0.797 | 0.580 | 0.549 |
| Baseline: shape at 4 x f-3dB (dB) | -0.912 | -2.144 | 0.375 | 0.410 |

The codes bench (`signoff sim signoff/bbf.toml codes --schematic --corner X --out
build/lead_codes_X -j 1`) reads as below. The stop-band row takes the highest response from
2 times f-3dB to 100 MHz at code 31.

| Row | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| Highest stop-band response at code 31 (dB) | -24.66 | -24.78 | -24.82 | -23.34 |
| f-3dB at code 0 (MHz) | 1.508 | 1.213 | 1.853 | 1.401 |
| f-3dB at code 31 (MHz) | 2.686 | 2.142 | 3.336 | 2.450 |
| Largest code step (%) | 2.82 | 2.84 | 2.96 | 2.86 |

The remaining benches ran without mismatch samples (`signoff sim signoff/bbf.toml ac idle loop
thd powerup --schematic --corner X --samples 0 --out build/lead_rest_X -j 1`) and read as
below. The -3 dB frequency at the default code is a row at tt alone.

| Row | tt | slow | fast | cold |
| --- | --- | --- | --- | --- |
| -3 dB frequency, code 12, ac deck (MHz) | 1.773 | 1.421 | 2.200 | 1.615 |
| THD at 200 kHz, 20 uA peak (%) | 0.180 | 0.127 | 0.795 | 0.138 |
| Supply current (mA) | 1.581 | 1.577 | 1.586 | 1.574 |
| Output offset, nominal devices (uA) | -0.122 | -0.137 | -0.103 | -0.177 |
| Follower loop phase margin (deg) | 59.9 | 63.2 | 54.9 | 60.7 |
| Passband peak, code 12 (dB) | 0.008 | 0.014 | 0.005 | 0.010 |
| Power-up settling (us) | 5.44 | 5.54 | 5.35 | 5.54 |

The ac, idle, loop and powerup decks in this view read the LVS copies of cf and bota ahead of
the cell files, so they run without the follower's and the OTA's wire estimates (failure
note "Sign-off runs on the schematic read stale cell copies"). The trim and codes benches keep
them, and read 2.001 MHz at tt, code 12. The ac deck's 1.773 MHz at tt therefore misses the
1.8 to 2.2 MHz row in this view only, and the row is not verified for this circuit until the
section is drawn and extracted. The model bench and the mismatch rows were not run. The leads
add a quarter of each OTA's tail current twice, about 90 uA per channel at code 31.

Result: the passband row is met at every corner (0.27 dB at slow, against 0.69 dB for the
baseline), and the stop-band, reach and code step rows hold. The shape rows are not met: the
4 x row misses at slow and cold, and the 2 x row, which attempt 4 met at every corner, now
misses at fast and cold. A lead that follows the OTA's 1/gm cannot follow the delay's spread
over the corners at the chosen code, so the transition band spreads as before
(2.69 dB at 4 x f-3dB, against 2.55 dB for the baseline).

The drawn Q = 1.31 section needs the leads and their bias devices, the MIM bottom plates taken
off VSS onto B1 and B2, and the 26.86 um unit before the extracted runs can be made. None of
that is drawn.
