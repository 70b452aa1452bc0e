bbf tuning loop VL follower margin in place
* =============================================================================
* tune_loop.sp : phase margin of the tuner's VL follower, Tian probe at FB
* =============================================================================
* The follower drives its own load in place: the sense resistor, the sense
* node with the I channel's output capacitance and the comparator input
* capacitor, the comparator reference capacitor, and tune_inj, whose dump
* sinks I_T from VL (case p, TP high) or sources it (case n, TP low). The
* channel's output is a current source of 1 uA offset on 0.42 pF, the I
* channel's output capacitance at 2 MHz with the Q = 1.31 section extracted,
* and case c repeats case p with 1 pF. AZ is held closed, so the
* comparator's input capacitors load VL through the preamplifier's input
* stage, as during the reference; with AZ open they float and load less.

.options method=gear reltol=1e-4
VDD    vdd    0   {vdd}
VREF   vref   0   {vdd/2}
EBENCH vbench 0   vdd 0 1
IBIAS  vbench ibias 10u
XPOR   ibias ready porn vdd 0 tune_por
VOUT   vout   0   {vdd/2}
VHIGH  high   0   {vdd}

* case p: sense path steered, TP high
XCOREP ioutp ioutqp outp outqp high high high high ibias lap decp vdd 0 tune_sense_core
XFOLP  vref lbp lap ibias high vdd 0 tune_sense_follower
XINJP  iinp high 0 high ibias lap vdd 0 tune_inj
VPP    lap lbp dc 0 ac 0
IOUTP  0 ioutp 1u
COUTP  ioutp 0 0.42p
VIINP  iinp vref 0
ROUTP  outp vout 200
ROUTQP outqp vout 200
IPP    0 lbp dc 0 ac 0

* case n: TP low
XCOREN ioutn ioutqn outn outqn high high high high ibias lan decn vdd 0 tune_sense_core
XFOLN  vref lbn lan ibias high vdd 0 tune_sense_follower
XINJN  iinn 0 0 high ibias lan vdd 0 tune_inj
VPN    lan lbn dc 0 ac 0
IOUTN  0 ioutn 1u
COUTN  ioutn 0 0.42p
VIINN  iinn vref 0
ROUTN  outn vout 200
ROUTQN outqn vout 200
IPN    0 lbn dc 0 ac 0

* case c: TP high, 1 pF on the channel's output
XCOREC ioutc ioutqc outc outqc high high high high ibias lac decc vdd 0 tune_sense_core
XFOLC  vref lbc lac ibias high vdd 0 tune_sense_follower
XINJC  iinc high 0 high ibias lac vdd 0 tune_inj
VPC    lac lbc dc 0 ac 0
IOUTC  0 ioutc 1u
COUTC  ioutc 0 1p
VIINC  iinc vref 0
ROUTC  outc vout 200
ROUTQC outqc vout 200
IPC    0 lbc dc 0 ac 0

.control
op
foreach case p n c
  let vl_mv = (v(la{$case}) - v(vref))*1e3
  echo "vl_offset_{$case}_mv = $&vl_mv"
end

set margins = ( )
foreach case p n c
  alter @vp{$case}[acmag] = 1
  ac dec 40 1k 10g
  let tv = -v(la{$case})/v(lb{$case})
  set tvplot = $curplot
  alter @vp{$case}[acmag] = 0
  alter @ip{$case}[acmag] = 1
  ac dec 40 1k 10g
  let ti = i(vp{$case})/(1 + i(vp{$case}))
  alter @ip{$case}[acmag] = 0
  let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  meas ac t2m_db find tdb at=2e6
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  echo "pm_{$case}_deg = $&pm"
  echo "fc_{$case}_mhz = $&fc_mhz"
  echo "loop_gain_2mhz_{$case}_db = $&t2m_db"
  set margins = ( $margins $&pm )
end

let worst = 360
foreach margin $margins
  if $margin < worst
    let worst = $margin
  end
end
echo "pm_deg = $&worst"
.endc
.end
