sahbal small signal at 4 GHz in one controller state
* ==============================================================================
* drift.sp    one code and controller state, AC at 4 GHz
* ==============================================================================
* The trim code arrives as b0.., the controller state as sel_a_on, sel_b_on
* and det_on (0 or 1). rf_fixture.sp holds sel_a, sel_b and det_en at 0 V,
* so their sources are altered here before the operating point.

.include rf_fixture.sp

.param sel_a_on=0 sel_b_on=0 det_on=0
.csparam sel_a_v={sel_a_on*vdda}
.csparam sel_b_v={sel_b_on*vdda}
.csparam det_v={det_on*vdda}

VS      emf     0     dc 0 ac 1
RS      emf     rfin  50

.control
alter vsa dc = sel_a_v
alter vsb dc = sel_b_v
alter ven dc = det_v
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
print v(sel_a) v(sel_b) v(det_en)
ac lin 1 4e9 4e9
set filetype=ascii
write drift.raw v(rfin) v(outp) v(outn) v(xdut.vx) v(xdut.xdet.da) v(xdut.xdet.db)
.endc
.end
