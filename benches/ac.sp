sahbal differential gain and balance, small signal
* ==============================================================================
* ac.sp    differential gain and balance, 3.4 to 4.5 GHz
* ==============================================================================

.include rf_fixture.sp

VS      emf     0     dc 0 ac 1
RS      emf     rfin  50

.control
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
ac lin 23 3.4e9 4.5e9
set filetype=ascii
write ac.raw v(rfin) v(outp) v(outn) v(xdut.vx)
.endc
.end
