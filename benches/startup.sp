sahbal start-up from both rails at 0 V
* ==============================================================================
* startup.sp    power-up with 1 us and 100 us ramps, either rail first
* ==============================================================================
* Four copies of the top level run side by side, one for each ramp and order.
* The controller is held in reset, so its pins follow VDDA: code 24,
* detectors on and swap in its first position.

.include ../circuits/sahbal.spice

.param t1=1u t100=100u

* ------------------------------------------------------------------------------
* 1 us ramps, VDDL first
* ------------------------------------------------------------------------------
VL1     vddl1  0  pwl(0 0 {t1} {vdd})
VA1     vdda1  0  pwl(0 0 {t1} 0 {2*t1} {vdda})
XDUT1   rf1 op1 on1 vddl1 vdda1 0 lo1 lo1 lo1 hi1 hi1 lo1 hi1 lo1 hi1 lo1 cmp1 sahbal
BHI1    hi1    0  v=v(vdda1)
VLO1    lo1    0  dc 0
RS1     rf1    0  50

* ------------------------------------------------------------------------------
* 1 us ramps, VDDA first
* ------------------------------------------------------------------------------
VL2     vddl2  0  pwl(0 0 {t1} 0 {2*t1} {vdd})
VA2     vdda2  0  pwl(0 0 {t1} {vdda})
XDUT2   rf2 op2 on2 vddl2 vdda2 0 lo2 lo2 lo2 hi2 hi2 lo2 hi2 lo2 hi2 lo2 cmp2 sahbal
BHI2    hi2    0  v=v(vdda2)
VLO2    lo2    0  dc 0
RS2     rf2    0  50

* ------------------------------------------------------------------------------
* 100 us ramps, VDDL first
* ------------------------------------------------------------------------------
VL3     vddl3  0  pwl(0 0 {t100} {vdd})
VA3     vdda3  0  pwl(0 0 {t100} 0 {2*t100} {vdda})
XDUT3   rf3 op3 on3 vddl3 vdda3 0 lo3 lo3 lo3 hi3 hi3 lo3 hi3 lo3 hi3 lo3 cmp3 sahbal
BHI3    hi3    0  v=v(vdda3)
VLO3    lo3    0  dc 0
RS3     rf3    0  50

* ------------------------------------------------------------------------------
* 100 us ramps, VDDA first
* ------------------------------------------------------------------------------
VL4     vddl4  0  pwl(0 0 {t100} 0 {2*t100} {vdd})
VA4     vdda4  0  pwl(0 0 {t100} {vdda})
XDUT4   rf4 op4 on4 vddl4 vdda4 0 lo4 lo4 lo4 hi4 hi4 lo4 hi4 lo4 hi4 lo4 cmp4 sahbal
BHI4    hi4    0  v=v(vdda4)
VLO4    lo4    0  dc 0
RS4     rf4    0  50

.save v(vddl1) v(vdda1) v(xdut1.vx) i(vl1)
+     v(vddl2) v(vdda2) v(xdut2.vx) i(vl2)
+     v(vddl3) v(vdda3) v(xdut3.vx) i(vl3)
+     v(vddl4) v(vdda4) v(xdut4.vx) i(vl4)

.control
tran 10n 240u 0 50n uic
set filetype=ascii
write startup.raw
.endc
.end
