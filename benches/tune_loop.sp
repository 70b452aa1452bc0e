bbf tuning loop VREF followers' margin in place
* =============================================================================
* tune_loop.sp : phase margin of the tuner's two VREF followers, Tian probe
* =============================================================================
* Each follower drives its own load in place. The VL follower carries the
* sense resistor, the sense node with the I channel's output capacitance and
* the comparator input capacitor, and the comparator reference capacitor: the
* channel's output is a current source of 1 uA offset on 0.42 pF, the I
* channel's output capacitance at 2 MHz with the Q = 1.31 section extracted
* (case s), and case c repeats it with 1 pF. The dump follower carries
* tune_inj's dump drains, which sink I_T from VD with TP high (case dp) and
* source it with TP low (case dn). AZ is held closed, so the comparator's
* input capacitors load VL through the preamplifier's input stage, as during
* the reference; with AZ open they float and load less.

.options method=gear reltol=1e-4
VDD    vdd    0   {vdd}
VREF   vref   0   {vdd/2}
EBENCH vbench 0   vdd 0 1
IBIAS  vbench ibias 10u
XPOR   ibias ready porn vdd 0 tune_por
VOUT   vout   0   {vdd/2}
VHIGH  high   0   {vdd}

* case s: sense path steered
XCORES iouts ioutqs outs outqs high high high high ibias las decs vdd 0 tune_sense_core
XFOLS  vref lbs las ibias high vdd 0 tune_sense_follower
VPS    las lbs dc 0 ac 0
IOUTS  0 iouts 1u
COUTS  iouts 0 0.42p
ROUTS  outs vout 200
ROUTQS outqs vout 200
IPS    0 lbs dc 0 ac 0

* case c: 1 pF on the channel's output
XCOREC ioutc ioutqc outc outqc high high high high ibias lac decc vdd 0 tune_sense_core
XFOLC  vref lbc lac ibias high vdd 0 tune_sense_follower
VPC    lac lbc dc 0 ac 0
IOUTC  0 ioutc 1u
COUTC  ioutc 0 1p
ROUTC  outc vout 200
ROUTQC outqc vout 200
IPC    0 lbc dc 0 ac 0

* case dp: dump follower, TP high
XINJP  iinp high 0 high ibias ladp vdd 0 tune_inj
XFOLDP vref lbdp ladp ibias high vdd 0 tune_sense_follower
VPDP   ladp lbdp dc 0 ac 0
VIINP  iinp vref 0
IPDP   0 lbdp dc 0 ac 0

* case dn: dump follower, TP low
XINJN  iinn 0 0 high ibias ladn vdd 0 tune_inj
XFOLDN vref lbdn ladn ibias high vdd 0 tune_sense_follower
VPDN   ladn lbdn dc 0 ac 0
VIINN  iinn vref 0
IPDN   0 lbdn dc 0 ac 0

.control
op
foreach case s c dp dn
  let vl_mv = (v(la{$case}) - v(vref))*1e3
  echo "vl_offset_{$case}_mv = $&vl_mv"
end

set margins = ( )
foreach case s c dp dn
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
