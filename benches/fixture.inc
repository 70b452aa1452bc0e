* =============================================================================
* fixture.inc : mixer source, load, references and code drive
* =============================================================================
* The deck supplies VDD (node vdd), the Norton current IMIX into node iin,
* .param code and .param rmix (5k, or a very large value with the mixer off).
* Bench sources draw from vbench, so i(vdd) is the channel's own supply
* current. Iout is i(vload), positive out of IOUT into the load.

* The channel's operating point needs gear and more iterations to converge.
* KLU gives the same response as the default solver and solves the extracted
* section with its coupling capacitors three times faster.
.options method=gear reltol=1e-4 itl1=1000
.options klu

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
* bbf/channel.py steps the code by altering the gains of ECODE0 to ECODE4 by
* name, so these names and the gain form must stay as they are.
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

* mixer output impedance, returned to VREF at DC
RMIX iin vrefs {rmix}
CMIX iin 0 5p

* next stage
CLOAD iout 0 1p
RLOAD iout nload 200
VLOAD nload vrefs 0

* channel under test
XDUT iin iout vref ibias code0 code1 code2 code3 code4 vdd 0 bbf
