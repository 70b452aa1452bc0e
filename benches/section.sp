biquad_hq section alone, passband gain
* =============================================================================
* section.sp : Q = 1.31 section driven like the channel's middle node
* =============================================================================
.include cells/bias_dac.spice
.include cells/bota.spice

.param code = 12
.options method=gear reltol=1e-4 itl1=1000
.options klu
VDD vdd 0 {vdd}

* code bits
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}

* references, following the supply
EVREF vrefs 0 vdd 0 0.5
RVREF vrefs vref 1k
EBENCH vbench 0 vdd 0 1
IBIAS vbench ibias 10u
RBIAS ibias 0 100meg

* code pins through 1 kohm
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

XDAC ibias code0 code1 code2 code3 code4 it1 it2 it3 it4 ic1 ic2 ic3 ic4 vdd 0 bias_dac

* driver: the first section's output OTA at rest, with the signal beside it
XDRV vrefd xdp mid vrefd it2 vdd 0 bota
RVD vrefs vrefd 10k
CVD vrefd 0 10p
VXDP xdp vrefs 0
IMID vrefs mid dc 0 ac 1

* section under test
XDUT mid iout vdd vdd vref it3 it4 ic3 ic4 vdd 0 biquad_hq

* next stage
CLOAD iout 0 1p
RLOAD iout nload 200
VLOAD nload vrefs 0

.control
ac dec 20 10k 10meg
let hdb = db(i(vload))
meas ac gain_db find hdb at=100k
meas ac peak max hdb from=10k to=10meg
let peak_db = peak - gain_db
echo "gain_db = $&gain_db"
echo "peak_db = $&peak_db"
.endc
.end
