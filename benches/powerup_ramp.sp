sahbal power-up ramp with the controller held in reset
* ==============================================================================
* powerup_ramp.sp    rails ramped from 0 V, reset held low
* ==============================================================================
* Runs from both rails at 0 V up to 200 ns before reset release, with the
* tone off. powerup.py saves every node at the last point and hands that
* state to powerup.sp, which turns the tone on and releases reset.

.param ramp=1u vddl_start=0 vdda_start=1u stop=21.7u clock_delay=0

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
VDDL    vddl     0        pwl(0 0 {ramp} {vdd}) td={vddl_start}
VDDA    vdda     0        pwl(0 0 {ramp} {vdda}) td={vdda_start}

VS      emf      0        dc 0
RS      emf      rfin     50
CPAD    rfin     0        100f

* 25 MHz clock from VDDA, in phase with powerup.sp's; reset held low
VCLKU   clk_unit 0        pulse(0 1 {clock_delay} 1n 1n 19n 40n)
BCLK    clk_src  0        v=v(clk_unit)*v(vdda)
RCLK    clk_src  clk      50
CCLK    clk      0        50f
VRST    rst_src  0        dc 0
RRST    rst_src  rst_n    50
CRST    rst_n    0        50f

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
ABRIN   [clk rst_n cmp] [dclk drst dcmp] to_digital
ACAL    [dclk drst dcmp] [dt5 dt4 dt3 dt2 dt1 dt0 dsa dsb den dck ddone] controller
ABROUT  [dt5 dt4 dt3 dt2 dt1 dt0 dsa dsb den dck ddone]
+       [qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 qsel_a qsel_b qdet_en qcmp_clk qdone] to_analog

* The bridges' levels are fixed at the final VDDA. The controller's cells sit
* on VDDA, so each pin is scaled by the rail to keep it from rising above it.
BT5     ptrim5   0        v=v(qtrim5)*v(vdda)/{vdda}
BT4     ptrim4   0        v=v(qtrim4)*v(vdda)/{vdda}
BT3     ptrim3   0        v=v(qtrim3)*v(vdda)/{vdda}
BT2     ptrim2   0        v=v(qtrim2)*v(vdda)/{vdda}
BT1     ptrim1   0        v=v(qtrim1)*v(vdda)/{vdda}
BT0     ptrim0   0        v=v(qtrim0)*v(vdda)/{vdda}
BSA     psel_a   0        v=v(qsel_a)*v(vdda)/{vdda}
BSB     psel_b   0        v=v(qsel_b)*v(vdda)/{vdda}
BEN     pdet_en  0        v=v(qdet_en)*v(vdda)/{vdda}
BCK     pcmp_clk 0        v=v(qcmp_clk)*v(vdda)/{vdda}
BDN     done     0        v=v(qdone)*v(vdda)/{vdda}

RT5     ptrim5   trim5    50
RT4     ptrim4   trim4    50
RT3     ptrim3   trim3    50
RT2     ptrim2   trim2    50
RT1     ptrim1   trim1    50
RT0     ptrim0   trim0    50
RSA     psel_a   sel_a    50
RSB     psel_b   sel_b    50
REN     pdet_en  det_en   50
RCK     pcmp_clk cmp_clk  50
.options klu

.model controller  d_cosim    simulation="./controller.so" delay=200p
.model to_digital  adc_bridge in_low={0.3*vdda} in_high={0.7*vdda} rise_delay=50p fall_delay=50p
.model to_analog   dac_bridge out_low=0 out_high={vdda} out_undef={vdda/2} input_load=1f
+                  t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
XDUT    rfin outp outn vddl vdda 0 trim0 trim1 trim2 trim3 trim4 trim5
+       sel_a sel_b det_en cmp_clk cmp sahbal

* Only the last 40 ns are written, every node, for the hand-over.
.tran 10n {stop} {stop-40n} 50n uic

.control
run
rusage time traniter tranpoints
set filetype=ascii
write powerup_ramp.raw
.endc
.end
