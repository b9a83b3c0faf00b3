cosim_smoke: calibration controller in d_cosim against a behavioural comparator

* ==============================================================================
* cosim_smoke.sp    d_cosim smoke run of the calibration controller
* ==============================================================================

* Run from the project root after the cosim build:
*   ngspice -b tests/cases/cosim_smoke.sp
* With the values below the same law gives passes at codes 22 and 30, so the
* controller must end at code 27.

.param vdda      = 1.2
.param g0        = 42
.param balance   = 26.6
.param offset_db = 0.5
.param outp_amp  = 0.06

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

vclk    clk_source   0        pulse(0 {vdda} 19.5n 1n 1n 19n 40n)
rclk    clk_source   clk_pin  50
cclk    clk_pin      0        50f
vreset  reset_source 0        pwl(0 0 49.5n 0 50.5n {vdda})
rreset  reset_source reset_pin 50
creset  reset_pin    0        50f

abridge_in [clk_pin reset_pin cmp_pin] [clk rst_n decision] to_digital

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

acontroller [clk rst_n cmp]
+ [trim5 trim4 trim3 trim2 trim1 trim0 sel_a sel_b det_en cmp_clk done] controller

abridge_out [trim5 trim4 trim3 trim2 trim1 trim0 sel_a sel_b det_en cmp_clk done]
+ [v_trim5 v_trim4 v_trim3 v_trim2 v_trim1 v_trim0 v_sel_a v_sel_b v_det_en v_cmp_clk v_done] to_analog

* ------------------------------------------------------------------------------
* Behavioural LNA outputs, swap and detectors (bench-only stand-ins)
* ------------------------------------------------------------------------------

bcode   code      0 v = (32*v(v_trim5) + 16*v(v_trim4) + 8*v(v_trim3) + 4*v(v_trim2) + 2*v(v_trim1) + v(v_trim0)) / {vdda}
boutn   outn_amp  0 v = {outp_amp} * ({g0} + {balance}) / ({g0} + v(code))

bswap_a input_a   0 v = (v(v_sel_a) * {outp_amp} + v(v_sel_b) * v(outn_amp)) / {vdda}
bswap_b input_b   0 v = (v(v_sel_a) * v(outn_amp) + v(v_sel_b) * {outp_amp}) / {vdda}

* square law, detector A reading offset_db high
bdet_a  raw_a     0 v = 100 * v(v_det_en) / {vdda} * (v(input_a) * pow(10, {offset_db} / 20))**2
bdet_b  raw_b     0 v = 100 * v(v_det_en) / {vdda} * v(input_b)**2
rdet_a  raw_a     det_a   1k
cdet_a  det_a     0       5p
rdet_b  raw_b     det_b   1k
cdet_b  det_b     0       5p

* ------------------------------------------------------------------------------
* Comparator (bench-only stand-in)
* ------------------------------------------------------------------------------

bcompare cmp_pin  0 v = {vdda} * (0.5 + 0.5 * tanh(1e4 * (v(det_a) - v(det_b))))
alatch  decision cmp_clk null null cmp null strongarm_latch

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------

* XSPICE delays default to 1 ns, which is a large part of the 20 ns window
.model controller      d_cosim     simulation="./build/cosim/sahbal_cal_cosim.so" delay=200p
.model to_digital      adc_bridge  in_low=0.36 in_high=0.84 rise_delay=50p fall_delay=50p
.model to_analog       dac_bridge  out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+                                  t_rise=200p t_fall=200p
.model strongarm_latch d_dff       clk_delay=300p set_delay=300p reset_delay=300p
+                                  rise_delay=100p fall_delay=100p ic=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2n 1.4u 0 0.5n

meas tran reset_code find v(code) at=45n
meas tran done_time  when v(v_done)=0.6 rise=1
meas tran final_code find v(code) at=1.38u

let done_cycles = (done_time - 50n) / 40n
let mismatches  = (abs(reset_code - 24) gt 0.1) + (abs(final_code - 27) gt 0.1) + (done_cycles gt 40)
echo "done_cycles = $&done_cycles"
echo "final_code = $&final_code"
echo "smoke_failures = $&mismatches"
.endc

.end
