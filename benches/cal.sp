sahbal calibration transient with the controller co-simulated
* ==============================================================================
* cal.sp    calibration transient, controller in d_cosim
* ==============================================================================
* The run starts from the operating point with reset asserted (code 24,
* detectors on), releases reset at 50 ns and runs past done for the tone window.

.param tone_dbm=-25

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
VDDL    vddl     0        dc {vdd}
VDDA    vdda     0        dc {vdda}

* -25 dBm available from 50 ohm: EMF peak sqrt(8 R P)
VS      emf      0        dc 0 sin(0 {sqrt(8*50*10**((tone_dbm-30)/10))} 4e9)
RS      emf      rfin     50
CPAD    rfin     0        100f

* 25 MHz clock and reset, 1 ns edges through 50 ohm
VCLK    clk_src  0        pulse(0 {vdda} 19.5n 1n 1n 19n 40n)
RCLK    clk_src  clk      50
CCLK    clk      0        50f
VRST    rst_src  0        pwl(0 0 49.5n 0 50.5n {vdda})
RRST    rst_src  rst_n    50
CRST    rst_n    0        50f

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
ABRIN   [clk rst_n cmp] [dclk drst dcmp] to_digital
ACAL    [dclk drst dcmp] [dt5 dt4 dt3 dt2 dt1 dt0 dsa dsb den dck ddone] controller
ABROUT  [dt5 dt4 dt3 dt2 dt1 dt0 dsa dsb den dck ddone]
+       [ptrim5 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 psel_a psel_b pdet_en pcmp_clk done] to_analog

* The co-simulated controller does not act at DC, and its bridges sit at 0 V
* until its first output 200 ps into the run. The pins are driven through a
* logic output's 50 ohm, so that the operating point can be solved with them
* held at the reset state.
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
* KLU halves the step time on the extracted blocks; this deck runs no .noise
.options klu

.ic v(trim0)=0 v(trim1)=0 v(trim2)=0 v(trim3)={vdda} v(trim4)={vdda} v(trim5)=0
.ic v(sel_a)={vdda} v(sel_b)=0 v(det_en)={vdda} v(cmp_clk)=0

* XSPICE delays default to 1 ns, far from a flop's; these are set to kit-like values
.model controller  d_cosim    simulation="./controller.so" delay=200p
.model to_digital  adc_bridge in_low={0.3*vdda} in_high={0.7*vdda} rise_delay=50p fall_delay=50p
.model to_analog   dac_bridge out_low=0 out_high={vdda} out_undef={vdda/2} input_load=1f
+                  t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
XDUT    rfin outp outn vddl vdda 0 trim0 trim1 trim2 trim3 trim4 trim5
+       sel_a sel_b det_en cmp_clk cmp sahbal

.save v(rfin) v(outp) v(outn) v(xdut.vx) v(clk) v(rst_n) v(done)
+     v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(det_en) v(sel_a) v(cmp) i(vddl) i(vdda)
+     @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]

.control
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
tran 1p 1.30u 0 10p
let vx_settled = v(xdut.vx)[0]
print vx_settled
rusage time traniter tranpoints
set filetype=ascii
write cal.raw
.endc
.end
