sahbal branch balance at codes 0, 12 and 31, one mismatch sample
* ==============================================================================
* model_mismatch.sp    balance and trim span of one mismatch sample
* ==============================================================================

.include rf_fixture.sp

VS      emf     0     dc 0 ac 1
RS      emf     rfin  50

* KLU speeds the operating point of each analysis; these decks run no .noise
.options klu

.control
set filetype=ascii
op
let supply = v(vdda)
set supply = "$&supply"
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
foreach code 0 12 31
  let bit = $code
  alter vt0 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vt1 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vt2 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vt3 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vt4 dc = $supply * (bit % 2)
  ac lin 12 3.4e9 4.5e9
  write model_mismatch_{$code}.raw v(rfin) v(outp) v(outn) v(xdut.vx)
end
.endc
.end
