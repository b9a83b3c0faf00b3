sahbal tone balance against small-signal balance at one code
* ==============================================================================
* model_tone.sp    -25 dBm tone and AC balance, detectors off
* ==============================================================================
* The code arrives as the trim pins' parameters. The AC and the tone run with
* the detectors off, as after calibration; their difference is the tone's
* compression, which the small-signal equations cannot give. The step is held
* to 2 ps: at 10 ps the tone's balance at the detectors wandered by 0.2 dB
* from one 4 ns window to the next at tt, and its mean lay 0.06 dB off.

.param tone_dbm=-25

.include rf_fixture.sp

VS      emf     0     dc 0 ac 1 sin(0 {sqrt(8*50*10**((tone_dbm-30)/10))} 4e9)
RS      emf     rfin  50

* KLU speeds the operating point of each analysis; these decks run no .noise
.options klu

.control
set filetype=ascii
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
ac lin 12 3.4e9 4.5e9
write model_tone_off.raw v(rfin) v(outp) v(outn) v(xdut.vx)
save v(rfin) v(outp) v(outn) v(xdut.vx)
tran 2p 40n 0 2p
write model_tone.raw v(rfin) v(outp) v(outn) v(xdut.vx)
.endc
.end
