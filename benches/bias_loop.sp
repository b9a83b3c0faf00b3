sahbal irep regulation loop gain
* ==============================================================================
* bias_loop.sp    irep sink loop gain into the signal path's replica
* ==============================================================================
* The reference drain feeds back through xref with negative sign, and the irep
* node through xsink and the replica with positive sign. Only the amplifier's
* differential input carries both paths, so the loop is broken at its two
* gates at once. Broken at one gate, the other path stays closed inside and
* the reading means nothing. DC is closed through LREF and LOUT, and the test
* signal enters both gates in antiphase through CREF and COUT.

VDDL    vddl    0      dc {vdd}
VDDA    vdda    0      dc {vdda}

* RF input terminated, trim held at the reset code (fine bit off, array at 12)
RS      rfin    0      50
CPAD    rfin    0      100f
VTF     tf      0      dc 0
VT0     t0      0      dc 0
VT1     t1      0      dc 0
VT2     t2      0      dc {vdda}
VT3     t3      0      dc {vdda}
VT4     t4      0      dc 0

* signal path, servo and bias core of the top level
.include ../circuits/sahbal.spice
.include ../circuits/bias.spice
XRF     rfin outp outn vx vg2 irep tf t0 t1 t2 t3 t4 vddl 0  sahbal_rf
XVREF   vddl 0 vref                            vref
XOTA    vx vref vg2 pb vdda 0                  ota
XCORE   vdda 0 nb pb                           bias_core

* sink with its amplifier's gates opened
XSINK   vdda 0 pb irep ref out_sense ref_sense irep_sink

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
LREF    ref      ref_sense  1g
CREF    inj_ref  ref_sense  1
VINJR   inj_ref  0          dc 0 ac 0.5
LOUT    irep     out_sense  1g
COUT    inj_out  out_sense  1
VINJO   inj_out  0          dc 0 ac 0.5 180

.control
op
print v(irep) v(ref) v(xsink.g) v(vx) i(vddl)
ac dec 40 1 1g
let loop = -(v(ref) - v(irep)) / (v(ref_sense) - v(out_sense))
set filetype=ascii
write bias_loop.raw loop
.endc
.end
