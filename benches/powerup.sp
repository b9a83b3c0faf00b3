sahbal calibration after power-up, controller in d_cosim
* ==============================================================================
* powerup.sp    calibration from the power-up ramp's end state
* ==============================================================================
* Time 0 is 200 ns before reset release, where powerup_ramp.sp stopped.
* powerup.py appends an .ic for every node from that run's last point. The
* 4 GHz tone starts at time 0, 200 ns before release, and the step is held to
* 10 ps from there on, as in cal.sp.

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

* clock edges 10 ns after each multiple of 40 ns, so release at 200 ns falls
* 10 ns before a rising edge, as in cal.sp
VCLKU   clk_unit 0        pulse(0 1 9.5n 1n 1n 19n 40n)
BCLK    clk_src  0        v=v(clk_unit)*v(vdda)
RCLK    clk_src  clk      50
CCLK    clk      0        50f
VRST    rst_src  0        pwl(0 0 199.5n 0 200.5n {vdda})
RRST    rst_src  rst_n    50
CRST    rst_n    0        50f

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
ABRIN   [clk rst_n cmp] [dclk drst dcmp] to_digital
ACAL    [dclk drst dcmp] [dt5 dt4 dt3 dt2 dt1 dt0 dsa dsb den dck ddone] controller
ABROUT  [dt5 dt4 dt3 dt2 dt1 dt0 dsa dsb den dck ddone]
+       [qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 qsel_a qsel_b qdet_en qcmp_clk qdone] to_analog

* pins scaled by the rail as in powerup_ramp.sp, which here is steady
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

.save v(rfin) v(outp) v(outn) v(xdut.vx) v(clk) v(rst_n) v(done)
+     v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(det_en) v(sel_a) v(cmp) i(vddl) i(vdda)
+     @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]

* The transient's operating point holds every node at its .ic, so it starts
* from the ramp's end state. 32 clock cycles follow release.
.control
tran 1p 1.48u 0 10p
rusage time traniter tranpoints
set filetype=ascii
write powerup.raw
.endc
.end
