detector path: swap, envelope detector pair and StrongARM
* ==============================================================================
* detector.sp    detector pair and comparator block testbench
* ==============================================================================

.include ../../circuits/sahbal.spice
.include ../../circuits/bias.spice

.param arf    = 0.05
.param fc     = 4g
.param rtank  = 190
.param ctank  = 0.47p
.param ltank  = {1/((2*3.14159265*fc)**2*0.5p)}
.param emf    = 1.05
.param db1    = {10**(0.5/20)}
.param step   = {10**(2.5/20)}

.csparam fc_c    = {fc}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdet    vdda_det 0      {vdda}
vbias   vdda_bias 0     {vdda}
vdc     vmid     0      {vdd/2}

* ------------------------------------------------------------------------------
* LNA outputs, antiphase tones on tuned tanks
* ------------------------------------------------------------------------------
* Each tank is 0.5 pF with the detector path, resonates at 4 GHz and sits at
* half the LNA rail. The detector path takes about 5% of the tone, so the
* sources are raised by emf and the amplitudes named below are those at outp
* and outn.

* amplitude of A: start, slope levels, settling steps, swap
vsched  sched    0      pwl(
+ 0        {arf}
+ 480n     {arf}         481n     {0.045/db1}
+ 600n     {0.045/db1}   601n     {0.045*db1}
+ 720n     {0.045*db1}   721n     {0.050/db1}
+ 840n     {0.050/db1}   841n     {0.050*db1}
+ 960n     {0.050*db1}   961n     {0.056/db1}
+ 1080n    {0.056/db1}   1081n    {0.056*db1}
+ 1200n    {0.056*db1}   1201n    {arf}
+ 1360n    {arf}         1361n    {arf*step}
+ 1600n    {arf*step}    1601n    {arf}
+ 1840n    {arf}         1841n    {arf*step}
+ 2240n    {arf*step}    2241n    {arf} )

* Parameters in braces go in parentheses, because ngspice pastes their text
* into a B-source expression.
bsrcp   srcp     0      v = ({vdd})/2 + ({emf})*v(sched)*sin(2*3.14159265*({fc})*time)
bsrcn   srcn     0      v = ({vdd})/2 - ({emf}*{arf})*sin(2*3.14159265*({fc})*time)
rsp     srcp     outp   {rtank}
rsn     srcn     outn   {rtank}
lp      outp     vmid   {ltank}
ln      outn     vmid   {ltank}
cp      outp     0      {ctank}
cn      outn     0      {ctank}
vsenp   outp     swp    0
vsenn   outn     swn    0

* ------------------------------------------------------------------------------
* Controller pins, 1 ns edges through 50 ohm
* ------------------------------------------------------------------------------
* The detectors start off, as after done. They turn on at 200 ns with path A,
* swap at 2000 ns and swap back at 2240 ns, break before make.
vclk    clk_src  0      pulse(0 {vdda} 20n 1n 1n 19n 40n)
ven     en_src   0      pwl(0 0 200n 0 201n {vdda})
vsela   sela_src 0      pwl(0 0 200n 0 201n {vdda} 2000n {vdda} 2001n 0 2242n 0 2243n {vdda})
vselb   selb_src 0      pwl(0 0 2002n 0 2003n {vdda} 2240n {vdda} 2241n 0)
rclk    clk_src  cmp_clk 50
ren     en_src   det_en  50
rsela   sela_src sel_a   50
rselb   selb_src sel_b   50
cclk    cmp_clk  0      50f
cen     det_en   0      50f
csela   sel_a    0      50f
cselb   sel_b    0      50f

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The top level's own bias core, on a rail of its own so that idd_det_ua is
* the detector path's current alone. A pb unit at half of VDDA reads the
* unit current, as in the bias deck.
xbias   vdda_bias 0      nb pb bias_core
xpu     dpu      pb      vdda_bias vdda_bias sg13_lv_pmos w=2u l=1u ng=1
vpu     dpu      vhalf   0
vhalf   vhalf    0       {vdda/2}

* ------------------------------------------------------------------------------
* Detector path with its pin logic, read by one kit gate
* ------------------------------------------------------------------------------
xdet    swp swn pb sel_a sel_b det_en cmp_clk cmp vdda_det 0  sahbal_det
xlq     cmpb     cmp     vdda_det 0 sg13g2_inv_1

.control
save v(xdet.deta) v(xdet.detb) i(vdet) v(outp) v(outn) i(vsenp) i(vsenn) i(vpu)
tran 10p 2300n 0 10p

* ------------------------------------------------------------------------------
* Load on each LNA output at 4 GHz, detectors off and on
* ------------------------------------------------------------------------------
let wc   = 2*pi*fc_c
let cosw = cos(wc*time)
let sinw = sin(wc*time)
let vpc  = v(outp)*cosw
let vps  = v(outp)*sinw
let ipc  = i(vsenp)*cosw
let ips  = i(vsenp)*sinw
let vnc  = v(outn)*cosw
let vns  = v(outn)*sinw
let inc  = i(vsenn)*cosw
let ins  = i(vsenn)*sinw
meas tran vpc_off integ vpc from=140n to=180n
meas tran vps_off integ vps from=140n to=180n
meas tran ipc_off integ ipc from=140n to=180n
meas tran ips_off integ ips from=140n to=180n
meas tran vnc_off integ vnc from=140n to=180n
meas tran vns_off integ vns from=140n to=180n
meas tran inc_off integ inc from=140n to=180n
meas tran ins_off integ ins from=140n to=180n
meas tran vpc_on  integ vpc from=440n to=480n
meas tran vps_on  integ vps from=440n to=480n
meas tran ipc_on  integ ipc from=440n to=480n
meas tran ips_on  integ ips from=440n to=480n
meas tran vnc_on  integ vnc from=440n to=480n
meas tran vns_on  integ vns from=440n to=480n
meas tran inc_on  integ inc from=440n to=480n
meas tran ins_on  integ ins from=440n to=480n
* C = Im(I/V)/w with the phasors V = c - j s
let load_p_off_ff = (ipc_off*vps_off - ips_off*vpc_off)/(vpc_off^2 + vps_off^2)/wc*1e15
let load_n_off_ff = (inc_off*vns_off - ins_off*vnc_off)/(vnc_off^2 + vns_off^2)/wc*1e15
let load_p_on_ff  = (ipc_on*vps_on - ips_on*vpc_on)/(vpc_on^2 + vps_on^2)/wc*1e15
let load_n_on_ff  = (inc_on*vns_on - ins_on*vnc_on)/(vnc_on^2 + vns_on^2)/wc*1e15
let g_p_off_us     = (ipc_off*vpc_off + ips_off*vps_off)/(vpc_off^2 + vps_off^2)*1e6
let g_n_off_us     = (inc_off*vnc_off + ins_off*vns_off)/(vnc_off^2 + vns_off^2)*1e6
let g_p_on_us      = (ipc_on*vpc_on + ips_on*vps_on)/(vpc_on^2 + vps_on^2)*1e6
let g_n_on_us      = (inc_on*vnc_on + ins_on*vns_on)/(vnc_on^2 + vns_on^2)*1e6
let load_step_ff   = max(abs(load_p_on_ff - load_p_off_ff), abs(load_n_on_ff - load_n_off_ff))
let outp_peak_mv  = 2*sqrt(vpc_on^2 + vps_on^2)/40e-9*1000
let outn_peak_mv  = 2*sqrt(vnc_on^2 + vns_on^2)/40e-9*1000

* ------------------------------------------------------------------------------
* Operating point and current
* ------------------------------------------------------------------------------
meas tran vdeta_start avg v(xdet.deta) from=440n to=480n
meas tran vdetb_start avg v(xdet.detb) from=440n to=480n
meas tran idet        avg i(vdet) from=480n to=1200n
meas tran ipu         avg i(vpu) from=440n to=480n
let out_cm_v       = (vdeta_start + vdetb_start)/2
let pair_offset_mv = (vdeta_start - vdetb_start)*1000
let idd_det_ua     = -idet*1e6
let pb_unit_ua     = ipu*1e6

* ------------------------------------------------------------------------------
* Slope over 1 dB about 45, 50 and 56 mV peak
* ------------------------------------------------------------------------------
let diff = v(xdet.deta) - v(xdet.detb)
meas tran d45lo avg diff from=560n  to=600n
meas tran d45hi avg diff from=680n  to=720n
meas tran d50lo avg diff from=800n  to=840n
meas tran d50hi avg diff from=920n  to=960n
meas tran d56lo avg diff from=1040n to=1080n
meas tran d56hi avg diff from=1160n to=1200n
let slope_45_mv_per_db = (d45lo - d45hi)*1000
let slope_50_mv_per_db = (d50lo - d50hi)*1000
let slope_56_mv_per_db = (d56lo - d56hi)*1000

* ------------------------------------------------------------------------------
* Settling 55 ns after 2.5 dB steps and after the swap
* ------------------------------------------------------------------------------
* each is taken over 4 RF cycles against the same window 160 ns later
meas tran dup55   avg diff from=1414.5n to=1415.5n
meas tran dupend  avg diff from=1574.5n to=1575.5n
meas tran ddn55   avg diff from=1654.5n to=1655.5n
meas tran ddnend  avg diff from=1814.5n to=1815.5n
meas tran dsw55   avg diff from=2054.5n to=2055.5n
meas tran dswend  avg diff from=2214.5n to=2215.5n
let settle_up_mv   = abs(dup55 - dupend)*1000
let settle_down_mv = abs(ddn55 - ddnend)*1000
let settle_mv      = max(settle_up_mv, settle_down_mv)
let settle_swap_mv = abs(dsw55 - dswend)*1000

print load_p_off_ff load_n_off_ff load_p_on_ff load_n_on_ff load_step_ff
print g_p_off_us g_n_off_us g_p_on_us g_n_on_us outp_peak_mv outn_peak_mv
print out_cm_v pair_offset_mv idd_det_ua pb_unit_ua
print slope_45_mv_per_db slope_50_mv_per_db slope_56_mv_per_db
print settle_up_mv settle_down_mv settle_mv settle_swap_mv
.endc

.end
