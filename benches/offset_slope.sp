sahbal detector pair slope and output level at the calibration amplitude
* ==============================================================================
* offset_slope.sp    detector slope and common mode, no mismatch
* ==============================================================================

.param amplitude = 45m
.param half_db   = {10**(0.5/20)}

.include detector_fixture.sp

* A is equal to B, then 0.5 dB above it, then 0.5 dB below.
VENVP   envp     0        pwl(0 {amplitude} 150n {amplitude} 151n {amplitude*half_db}
+                         250n {amplitude*half_db} 251n {amplitude/half_db})
VENVN   envn     0        dc {amplitude}

.control
save v(xdet.deta) v(xdet.detb)
tran 10p 350n 0 10p
let diff   = v(xdet.deta) - v(xdet.detb)
let common = (v(xdet.deta) + v(xdet.detb))/2
meas tran equal_v  avg diff   from=130n to=150n
meas tran above_v  avg diff   from=230n to=250n
meas tran below_v  avg diff   from=330n to=350n
meas tran common_v avg common from=130n to=150n
let slope_mv_per_db = (below_v - above_v)*1000
print slope_mv_per_db common_v equal_v
.endc
.end
