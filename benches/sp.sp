sahbal input reflection
* ==============================================================================
* sp.sp    input reflection S11, 3.4 to 4.5 GHz
* ==============================================================================

.include rf_fixture.sp

VP      rfin    0     dc 0 ac 1 portnum 1 z0 50
* ngspice wants a second port; 1 Mohm on OUTP loads nothing
VP2     outp_port 0   dc 0 ac 0 portnum 2 z0 1meg
CP2     outp_port outp 1u

.control
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
sp lin 23 3.4e9 4.5e9
set filetype=ascii
write sp.raw s_1_1
.endc
.end
