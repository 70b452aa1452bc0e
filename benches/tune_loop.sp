bbf tuning loop VREF followers' margin in place
* =============================================================================
* tune_loop.sp : margin of the tuner's VL and VD followers, Tian probe
* =============================================================================
.include cells/zc_cfta.spice
.include cells/biquad_lq.spice
.include cells/bbf.spice

.options method=gear reltol=1e-4 itl1=1000
.options klu

* A 1 Gohm shunt on every net lets source stepping reach the operating point of
* the comparator and the latches. Without it ngspice falls back to a transient
* operating point, which leaves them wherever its 10 us end.
.options rshunt=1e9

* states of a run
* 1 and 2 are the reference at code 31 (KREF high) with AZ closed and TP high
* or low, 3 its last low half with AZ open, 4 and 5 a trial at the corner's
* code with AZ open and TP high or low. The trial code is the one that the tune
* bench's search ends on (tt 12, fast 2, cold 16, and slow 26, which the
* control block sets, because slow and cold share their supply).
.param state = 1
.param trial = {vdd > 3.45 ? 2 : (vdd > 3.15 ? 12 : 16)}
.param tp    = {state == 1 || state == 4}
.param kref  = {state <= 3}
.param az    = {state <= 2}
.param code  = {state <= 3 ? 31 : trial}
.param bit0  = {code - 2*floor(code/2)}
.param bit1  = {floor(code/2) - 2*floor(code/4)}
.param bit2  = {floor(code/4) - 2*floor(code/8)}
.param bit3  = {floor(code/8) - 2*floor(code/16)}
.param bit4  = {floor(code/16) - 2*floor(code/32)}

* operating-point start, one block for each state
* Without it every operating point takes minutes of source stepping. make
* tune-loop-start regenerates the levels after a change of this bench's nets or
* of its cells.
.include benches/tune_loop_start.inc

* -----------------------------------------------------------------------------
* references, bias and code pins, as in the tune bench
* -----------------------------------------------------------------------------
VDD    vdd    0   {vdd}
EVREF  vrefs  0   vdd 0 0.5
RVREF  vrefs  vref 1k
EBENCH vbench 0   vdd 0 1
IBIAS  vbench ibias 10u
RBIAS  ibias  0   100meg
ITBIAS vbench tbias 10u
RTBIAS tbias  0   100meg

ECODE0 drive0 0 vdd 0 {bit0}
ECODE1 drive1 0 vdd 0 {bit1}
ECODE2 drive2 0 vdd 0 {bit2}
ECODE3 drive3 0 vdd 0 {bit3}
ECODE4 drive4 0 vdd 0 {bit4}
RCODE0 drive0 code0 1k
RCODE1 drive1 code1 1k
RCODE2 drive2 code2 1k
RCODE3 drive3 code3 1k
RCODE4 drive4 code4 1k

* tuner controls at VDD levels, as lvl_up drives them
ETP    tp     0   vdd 0 {tp}
EKREF  kref   0   vdd 0 {kref}
EAZ    az     0   vdd 0 {az}

* -----------------------------------------------------------------------------
* I channel on its mixer, next stages
* -----------------------------------------------------------------------------
RMIX   iin    vrefs 5k
CMIX   iin    0   5p
XDUT   iin ioutI vref ibias code0 code1 code2 code3 code4 vdd 0 bbf
CLOADI outi   0   1p
RLOADI outi   vrefs 200
CLOADQ outq   0   1p
RLOADQ outq   vrefs 200
RQIDLE ioutq  vrefs 100meg

* -----------------------------------------------------------------------------
* bbf_tune's analog cells during a run (EN, STEER and CLR high)
* -----------------------------------------------------------------------------
* Each follower is opened between its output (vla, vda) and its FB pin (vlb,
* vdb).
XPOR   tbias ready porn vdd 0 tune_por
XINJ   iin tp kref vdd tbias vda vdd 0 tune_inj
XFOLD  vref vdb vda tbias vdd vdd 0 tune_sense_follower
XCORE  ioutI ioutq outi outq vdd vdd az vdd tbias vla dec vdd 0 tune_sense_core
XFOLL  vref vlb vla tbias vdd vdd 0 tune_sense_follower

VPL    vla    vlb dc 0 ac 0
IPL    0      vlb dc 0 ac 0
VPD    vda    vdb dc 0 ac 0
IPD    0      vdb dc 0 ac 0

* held comparator gates
* While AZ is open the comparator's stage gates keep the charge of its last
* closed phase, where each gate sat at its own drain. An inductor from every
* gate to its drain sets that level in the operating point and is an open
* circuit at the followers' crossover, so the comparator sits at its decision
* point, where its gain is highest. With AZ closed it parallels a closed switch.
LHOLD1 xcore.x   xcore.d1a 1k
LHOLD2 xcore.r   xcore.d1b 1k
LHOLD3 xcore.g2a xcore.d2a 1k
LHOLD4 xcore.g2b xcore.d2b 1k
LHOLD5 xcore.g3a xcore.d3a 1k
LHOLD6 xcore.g3b xcore.d3b 1k
LHOLD7 xcore.g4a xcore.d4a 1k
LHOLD8 xcore.g4b xcore.d4b 1k

.control
let supply = @vdd[dc]
if supply < 3.15
  if $temp > 50
    alterparam trial = 26
  end
end

set names = ( ref_high ref_low ref_open trial_high trial_low )
set margins = ( )
foreach state 1 2 3 4 5
  set name = $names[$state]
  alterparam state = $state
  reset
  set followers = ( l )
  if $state > 3
    set followers = ( l d )
  end

  * A transient operating point leaves the held gates off their drains, and
  * its margins would belong to no state of a run.
  op
  let held = abs(v(xcore.x) - v(xcore.d1a))
  if held > 1e-6
    echo "Error: no steady operating point in state $name, the first comparator gate lies $&held V off its drain"
    quit
  end
  let offset_mv = 1e3*(v(vla) - v(vref))
  echo "vl_offset_{$name}_mv = $&offset_mv"
  let code = v(drive0)/supply + 2*v(drive1)/supply + 4*v(drive2)/supply + 8*v(drive3)/supply + 16*v(drive4)/supply
  echo "code_{$name} = $&code"

  foreach follower $followers
    alter @vp{$follower}[acmag] = 1
    ac dec 40 1k 10g
    let tv = -v(v{$follower}a)/v(v{$follower}b)
    set vplot = $curplot
    alter @vp{$follower}[acmag] = 0
    alter @ip{$follower}[acmag] = 1
    ac dec 40 1k 10g
    alter @ip{$follower}[acmag] = 0
    let ti = i(vp{$follower})/(1 + i(vp{$follower}))
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tdb = db(t)
    let tph = 180*cph(t)/pi
    meas ac fc when tdb=0 fall=1
    meas ac phc find tph at=fc
    let pm = 180 + phc
    let fc_mhz = fc/1e6
    echo "pm_v{$follower}_{$name}_deg = $&pm"
    echo "fc_v{$follower}_{$name}_mhz = $&fc_mhz"
    set margins = ( $margins $&pm )
  end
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
