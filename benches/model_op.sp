sahbal operating point of the signal path's devices and passives
* ==============================================================================
* model_op.sp    operating point after calibration, reset code
* ==============================================================================
* The whole circuit with the source at rest, detectors off and path A closed.
* model/bench.py appends the prints of M1, M2, R1, Rb and every capacitor
* that it finds in the netlist, since an extracted core names them afresh.

.include rf_fixture.sp

VS      emf     0     dc 0 ac 0
RS      emf     rfin  50

.control
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
.endc
.end
