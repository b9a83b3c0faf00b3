sahbal branch gains and output impedances at every trim code
* ==============================================================================
* model_core.sp    branch gains and tank impedances, 32 codes
* ==============================================================================
* The whole circuit after calibration (detectors off, path A closed). One AC
* at every code drives RFIN through 50 ohm. At the reset code a unit current
* into OUTN with the source at rest gives OUTN's impedance and the
* transimpedance from OUTN to OUTP, VX and RFIN. Every figure is per volt of
* the source's EMF.

.include rf_fixture.sp

VS      emf     0     dc 0 ac 1
RS      emf     rfin  50
IOUTN   0       outn  dc 0 ac 0

* KLU speeds the operating point of each analysis; these decks run no .noise
.options klu

.control
set filetype=ascii
op
let supply = v(vdda)
set supply = "$&supply"
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]

* reset code, as rf_fixture.sp sets it
alter @vs[acmag] = 0
alter @ioutn[acmag] = 1
ac lin 12 3.4e9 4.5e9
write model_outn.raw v(rfin) v(outp) v(outn) v(xdut.vx)
alter @ioutn[acmag] = 0
alter @vs[acmag] = 1

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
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
  write model_rf_{$code}.raw v(rfin) v(outp) v(outn) v(xdut.vx)
end
.endc
.end
