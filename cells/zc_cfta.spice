* =============================================================================
* zc_cfta.spice : Z-copy current follower transconductance amplifier
* =============================================================================
.subckt zc_cfta F Z ZC XP XN VREF IT IBC VDD VSS

* follower, loop closed here
XCF F Z ZC LOOP LOOP VREF IBC VDD VSS cf

* transconductor from Z
XOTA Z XP XN VREF IT VDD VSS bota

.ends zc_cfta
