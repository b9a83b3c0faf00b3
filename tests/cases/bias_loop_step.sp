sahbal irep loop step response
* ==============================================================================
* bias_loop_step.sp    irep loop response to a step at its amplifier
* ==============================================================================
* A check on the margin that bias_loop reports. A 1 mV step in series with
* the amplifier's reference gate is followed by the reference drain less the
* irep node, whose overshoot is that of the closed loop.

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

.include ../../circuits/sahbal.spice
.include ../../circuits/bias.spice
XRF     rfin outp outn vx vg2 irep tf t0 t1 t2 t3 t4 vddl 0  sahbal_rf
XVREF   vddl 0 vref                            vref
XOTA    vx vref vg2 pb vdda 0                  ota
XCORE   vdda 0 nb pb                           bias_core
XSINK   vdda 0 pb irep ref irep ref_sense      irep_sink

* 1 mV step at 1 us
VSTEP   ref_sense ref  pulse(0 1m 1u 1n 1n 10u 20u)

.control
tran 1n 4u 0 1n
let error_mv = (v(ref) - v(irep))*1e3
meas tran before_mv find error_mv at=0.99u
meas tran after_mv find error_mv at=3.99u
meas tran lowest_mv min error_mv from=1u to=4u
let step_mv = after_mv - before_mv
let overshoot_pct = (after_mv - lowest_mv)/(before_mv - after_mv)*100
let outside = abs(error_mv - after_mv) - 0.05*abs(step_mv)
meas tran last_out when outside=0 cross=last
let settle_ns = (last_out - 1u)*1e9
print step_mv overshoot_pct settle_ns
.endc
.end
