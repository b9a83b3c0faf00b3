sahbal shared-node step when the detector path turns off and on
* ==============================================================================
* kick.sp    VX step at detector power-down and power-up
* ==============================================================================

.include ../../circuits/sahbal.spice

.param toff  = 100n
.param ton   = 4100n
.param tswap = 8100n
.param tdone = 12100n

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------
VDDL    vddl     0        dc {vdd}
VDDA    vdda     0        dc {vdda}
RS      rfin     0        50
CPAD    rfin     0        100f

* ------------------------------------------------------------------------------
* Controller pins, 1 ns edges through 50 ohm
* ------------------------------------------------------------------------------
* Reset state at the operating point (code 24, detectors on, path A), then
* the state after done at toff, and back at ton. At tswap the second pass's
* state is taken (path B), and at tdone done is reached from it as the
* controller does. The clock stays low.
VHI     hi_src   0        dc {vdda}
VLO     lo_src   0        dc 0
VEN     en_src   0        pwl(0 {vdda} {toff} {vdda} {toff+1n} 0 {ton} 0 {ton+1n} {vdda}
+                         {tdone} {vdda} {tdone+1n} 0)
VSA     sa_src   0        pwl(0 {vdda} {toff} {vdda} {toff+1n} 0 {ton} 0 {ton+1n} {vdda}
+                         {tswap} {vdda} {tswap+1n} 0)
VSB     sb_src   0        pwl(0 0 {tswap+1n} 0 {tswap+2n} {vdda} {tdone} {vdda} {tdone+1n} 0)
RT0     lo_src   trim0    50
RT1     lo_src   trim1    50
RT2     lo_src   trim2    50
RT3     hi_src   trim3    50
RT4     hi_src   trim4    50
RT5     lo_src   trim5    50
RSA     sa_src   sel_a    50
RSB     sb_src   sel_b    50
REN     en_src   det_en   50
RCK     lo_src   cmp_clk  50
CSA     sel_a    0        50f
CSB     sel_b    0        50f
CEN     det_en   0        50f

* ------------------------------------------------------------------------------
* DUT, its comparator output into one kit gate
* ------------------------------------------------------------------------------
XDUT    rfin outp outn vddl vdda 0 trim0 trim1 trim2 trim3 trim4 trim5
+       sel_a sel_b det_en cmp_clk cmp sahbal
XLOADQ  cmpb cmp vdda 0 sg13g2_inv_1

.control
save v(xdut.vx)
tran 0.1n 16100n 0 2n

* ------------------------------------------------------------------------------
* Peak deviation from the value settled 4 us later
* ------------------------------------------------------------------------------
meas tran vx_off_v  avg v(xdut.vx) from=3600n to=4100n
meas tran vx_on_v   avg v(xdut.vx) from=7600n to=8100n
meas tran vx_done_v avg v(xdut.vx) from=15600n to=16100n
meas tran off_high  max v(xdut.vx) from=100n  to=4100n
meas tran off_low   min v(xdut.vx) from=100n  to=4100n
meas tran on_high   max v(xdut.vx) from=4100n to=8100n
meas tran on_low    min v(xdut.vx) from=4100n to=8100n
meas tran swap_high max v(xdut.vx) from=8100n to=12100n
meas tran swap_low  min v(xdut.vx) from=8100n to=12100n
meas tran done_high max v(xdut.vx) from=12100n to=16100n
meas tran done_low  min v(xdut.vx) from=12100n to=16100n
let vx_step_off_mv  = max(off_high - vx_off_v, vx_off_v - off_low)*1000
let vx_step_on_mv   = max(on_high - vx_on_v, vx_on_v - on_low)*1000
let vx_step_swap_mv = max(swap_high - vx_on_v, vx_on_v - swap_low)*1000
let vx_step_done_mv = max(done_high - vx_done_v, vx_done_v - done_low)*1000
print vx_off_v vx_on_v vx_done_v
print vx_step_off_mv vx_step_on_mv vx_step_swap_mv vx_step_done_mv
.endc

.end
