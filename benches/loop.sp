bbf current-follower loop margins in place
* =============================================================================
* loop.sp : phase margin of each cf loop, Tian probe between LA and LB
* =============================================================================
* Each cf is loaded as it is in the channel. Its Z has no DC path of its own,
* so a 1 H inductor holds Z at VREF. F keeps no inductor, because forcing F to
* VREF would move the common-gate bias away from its in-place value.

.param code = 12
.options method=gear reltol=1e-4 itl1=1000

* operating-point start
* Without these levels every operating point of the bench falls back to dynamic
* gmin stepping, which costs minutes at each corner. tools/loop_start.py
* regenerates them whenever a net of this bench or of its cells changes.
.include benches/loop_start.inc
VDD vdd 0 {vdd}
EVREF vrefs 0 vdd 0 0.5
RVREF vrefs vref 1k
EBENCH vbench 0 vdd 0 1
IBIAS vbench ibias 10u
RBIAS ibias 0 100meg
ECODE drive 0 vdd 0 1
RCODE2 drive code2 1k
RCODE3 drive code3 1k
RLOW0 code0 0 1k
RLOW1 code1 0 1k
RLOW4 code4 0 1k
XDAC ibias code0 code1 code2 code3 code4 it1 it2 it3 it4 ic1 ic2 ic3 ic4 vdd 0 bias_dac

* case a: input follower of the Q = 0.54 section with the mixer
XCFA fa za vdd laa lba vref ic1 vdd 0 cf
RMIXA fa vrefs 5k
CMIXA fa 0 5p
XOA1 za fa xa1 vref it1 vdd 0 bota
XOA2 vref fa xa2 vref it2 vdd 0 bota
VXA1 xa1 vrefs 0
VXA2 xa2 vrefs 0
XCA za 0 cap_cmim w=84.9u l=84.9u
LZA za vrefs 1
VPA laa lba dc 0 ac 0
IPA 0 lba dc 0 ac 0

* case b: inner follower of the Q = 0.54 section
XCFB fb zb vdd lab lbb vref ic2 vdd 0 cf
XOB1 zb xb1 xb2 vref it2 vdd 0 bota
XOB0 vref xb0 fb vref it1 vdd 0 bota
VXB1 xb1 vrefs 0
VXB2 xb2 vrefs 0
VXB0 xb0 vrefs 0
XCB zb 0 cap_cmim w=156.9u l=156.9u
LZB zb vrefs 1
VPB lab lbb dc 0 ac 0
IPB 0 lbb dc 0 ac 0

* case c: input follower of the Q = 1.31 section, fed by the first section
XCFC fc zc vdd lac lbc vref ic3 vdd 0 cf
XOC0 vref xc0 fc vref it2 vdd 0 bota
XOC1 zc fc xc1 vref it3 vdd 0 bota
XOC2 vref fc xc2 vref it4 vdd 0 bota
VXC0 xc0 vrefs 0
VXC1 xc1 vrefs 0
VXC2 xc2 vrefs 0
XCC zc 0 cap_cmim w=131.9u l=131.9u
LZC zc vrefs 1
VPC lac lbc dc 0 ac 0
IPC 0 lbc dc 0 ac 0

* case d: inner follower of the Q = 1.31 section
XCFD fd zd vdd lad lbd vref ic4 vdd 0 cf
XOD1 zd xd1 xd2 vref it4 vdd 0 bota
XOD0 vref xd0 fd vref it3 vdd 0 bota
VXD1 xd1 vrefs 0
VXD2 xd2 vrefs 0
VXD0 xd0 vrefs 0
XCD zd 0 cap_cmim w=101u l=101u
LZD zd vrefs 1
VPD lad lbd dc 0 ac 0
IPD 0 lbd dc 0 ac 0

* case e: input follower of the Q = 0.54 section with the mixer at its 20 pF end
* A second DAC with its own bias pin feeds it, because IC1 of the first
* already biases case a. Its unused outputs go to the rails.
IBIASE vbench ibiase 10u
RBIASE ibiase 0 100meg
XDACE ibiase code0 code1 code2 code3 code4 ite1 ite2 0 0 ice1 vdd vdd vdd vdd 0 bias_dac
XCFE fe ze vdd lae lbe vref ice1 vdd 0 cf
RMIXE fe vrefs 5k
CMIXE fe 0 20p
XOE1 ze fe xe1 vref ite1 vdd 0 bota
XOE2 vref fe xe2 vref ite2 vdd 0 bota
VXE1 xe1 vrefs 0
VXE2 xe2 vrefs 0
XCE ze 0 cap_cmim w=84.9u l=84.9u
LZE ze vrefs 1
VPE lae lbe dc 0 ac 0
IPE 0 lbe dc 0 ac 0

.control
op
foreach case a b c d e
  let f_mv = (v(f{$case}) - v(vref))*1e3
  let z_mv = (v(z{$case}) - v(vref))*1e3
  echo "f_offset_{$case}_mv = $&f_mv"
  echo "z_offset_{$case}_mv = $&z_mv"
end

set margins = ( )
foreach case a b c d e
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
  let pm = 180 + phc
  let fc_mhz = fc/1e6
  echo "pm_{$case}_deg = $&pm"
  echo "fc_{$case}_mhz = $&fc_mhz"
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
