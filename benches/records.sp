sahbal single-tone level steps at one code
* ==============================================================================
* records.sp    single tone stepped through nine input levels
* ==============================================================================

.include rf_fixture.sp

.param tone_hz=4e9 dwell=20n ramp=0.5n
.param level0=-45 level1=-40 level2=-35 level3=-30 level4=-25
.param level5=-20 level6=-15 level7=-10 level8=-5 level9=0
.func emf(dbm) {sqrt(8*50*10**((dbm-30)/10))}

* ------------------------------------------------------------------------------
* Stepped tone
* ------------------------------------------------------------------------------
* Peak EMF of the available power, stepped by a PWL envelope with short ramps
* so that each step rings the tanks as little as possible.
VENV    envelope 0  pwl(0 {emf(level0)}
+                 {1*dwell-ramp} {emf(level0)} {1*dwell} {emf(level1)}
+                 {2*dwell-ramp} {emf(level1)} {2*dwell} {emf(level2)}
+                 {3*dwell-ramp} {emf(level2)} {3*dwell} {emf(level3)}
+                 {4*dwell-ramp} {emf(level3)} {4*dwell} {emf(level4)}
+                 {5*dwell-ramp} {emf(level4)} {5*dwell} {emf(level5)}
+                 {6*dwell-ramp} {emf(level5)} {6*dwell} {emf(level6)}
+                 {7*dwell-ramp} {emf(level6)} {7*dwell} {emf(level7)}
+                 {8*dwell-ramp} {emf(level7)} {8*dwell} {emf(level8)}
+                 {9*dwell-ramp} {emf(level8)} {9*dwell} {emf(level9)})
BS      emf      0  v = v(envelope) * sin(2 * pi * {tone_hz} * time)
RS      emf      rfin  50

.csparam stop={10*dwell}
.save v(rfin) v(outp) v(outn) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]

* KLU cuts the step time several-fold; this deck runs no .noise
.options klu

.control
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
* The step is held to 1 ps. With a 10 ps limit the truncation control sets the
* step by the tone's amplitude, and the gain then moves with level by up to
* 0.13 dB at tt from -45 to -25 dBm (reltol 1e-6, opposite signs below and
* above the tanks' peak) or sits 0.2 dB below the AC gain (reltol 1e-4). Either
* hides the third-order compression, about 0.001 dB at -30 dBm.
option reltol=1e-6 vntol=1e-9
tran 1p $&stop 0 1p
rusage time traniter tranpoints
set filetype=ascii
write records.raw v(rfin) v(outp) v(outn) v(xdut.vx)
.endc
.end
