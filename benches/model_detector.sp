sahbal detector transfer curve over both passes' amplitudes
* ==============================================================================
* model_detector.sp    detector output against amplitude, no mismatch
* ==============================================================================
* Both detectors start at the tone's amplitude at OUTP; A then steps up and
* B down by 2 dB every 200 ns, so the pair gives the curve from -6 to +6 dB
* in 750 ns. Each level is read over the last 20 ns of its step. A step is
* 200 ns since the pair on the bias cell's ss_cold current still moved
* 0.10 mV between 10 and 30 ns before the end of a 100 ns step.

.param amplitude = 45m
.param two_db    = {10**(2/20)}

.include detector_fixture.sp

VENVP   envp     0        pwl(0 {amplitude} 150n {amplitude}
+                         151n {amplitude*two_db}    350n {amplitude*two_db}
+                         351n {amplitude*two_db**2} 550n {amplitude*two_db**2}
+                         551n {amplitude*two_db**3} 750n {amplitude*two_db**3})
VENVN   envn     0        pwl(0 {amplitude} 150n {amplitude}
+                         151n {amplitude/two_db}    350n {amplitude/two_db}
+                         351n {amplitude/two_db**2} 550n {amplitude/two_db**2}
+                         551n {amplitude/two_db**3} 750n {amplitude/two_db**3})

.control
save v(xdet.deta) v(xdet.detb)
tran 10p 750n 0 10p
meas tran a0 avg v(xdet.deta) from=130n to=150n
meas tran b0 avg v(xdet.detb) from=130n to=150n
meas tran a1 avg v(xdet.deta) from=330n to=350n
meas tran b1 avg v(xdet.detb) from=330n to=350n
meas tran a2 avg v(xdet.deta) from=530n to=550n
meas tran b2 avg v(xdet.detb) from=530n to=550n
meas tran a3 avg v(xdet.deta) from=730n to=750n
meas tran b3 avg v(xdet.detb) from=730n to=750n
meas tran a3_early avg v(xdet.deta) from=710n to=720n
meas tran b3_early avg v(xdet.detb) from=710n to=720n
let common_v = (a0 + b0)/2
print a0 a1 a2 a3 b0 b1 b2 b3 a3_early b3_early common_v
.endc
.end
