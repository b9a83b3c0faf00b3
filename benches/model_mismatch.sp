sahbal branch balance at the trim's end and reset codes, one mismatch sample
* ==============================================================================
* model_mismatch.sp    balance and trim span of one mismatch sample
* ==============================================================================
* model/bench.py appends one AC at each code, set through the trim pins, and
* writes model_mismatch_CODE.raw for each.

.include rf_fixture.sp

VS      emf     0     dc 0 ac 1
RS      emf     rfin  50

* KLU speeds the operating point of each analysis; these decks run no .noise
.options klu

.control
set filetype=ascii
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
.endc
.end
