sahbal shared-node servo loop gain
* ==============================================================================
* loop.sp    servo loop gain and phase margin
* ==============================================================================
* The loop is broken at the OTA's input, a MOS gate, so the break loads
* nothing. DC is closed through LBREAK and the AC test signal enters through
* CBREAK; the loop gain is -v(vx)/v(sense).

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

* signal path of the top level
.include ../circuits/sahbal.spice
XRF     rfin outp outn vx vg2 irep tf t0 t1 t2 t3 t4 vddl 0  sahbal_rf

* bias and servo
XBIAS   vdda 0 irep nb pb                      bias
XVREF   vddl 0 vref                            vref
XOTA    sense vref vg2 pb vdda 0               ota

* loop break
LBREAK  vx      sense  1g
CBREAK  inject  sense  1
VINJ    inject  0      dc 0 ac 1

.control
op
print v(vx) v(vref) v(vg2) i(vddl)
ac dec 40 100 1e9
let loop = -v(vx) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=100
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let phase_margin = 180 + phase_deg
echo "phase_margin_deg = $&phase_margin"
.endc
.end
