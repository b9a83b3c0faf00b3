sahbal detector pair slope and output level at the calibration amplitude
* ==============================================================================
* offset_slope.sp    detector slope and common mode, no mismatch
* ==============================================================================

.param amplitude = 45m
.param fc        = 4g
.param rtank     = 190
.param ctank     = 0.47p
.param ltank     = {1/((2*3.14159265*fc)**2*0.5p)}
.param emf       = 1.05
.param half_db   = {10**(0.5/20)}

* ------------------------------------------------------------------------------
* Supplies and bias stand-in
* ------------------------------------------------------------------------------
VDDA    vdda     0        dc {vdda}
VMID    vmid     0        dc {vdd/2}
XMPB    pb       pb       vdda vdda sg13_lv_pmos w=2u l=1u ng=1
IPB     pb       0        2u

* ------------------------------------------------------------------------------
* LNA outputs, antiphase tones on tuned tanks
* ------------------------------------------------------------------------------
* A is equal to B, then 0.5 dB above it, then 0.5 dB below. The sources are
* raised by emf for the detector path's share of the tone, so the amplitudes
* are those at outp and outn.
VSCHED  sched    0        pwl(0 {amplitude} 150n {amplitude} 151n {amplitude*half_db}
+                         250n {amplitude*half_db} 251n {amplitude/half_db})
BSRCP   srcp     0        v = ({vdd})/2 + ({emf})*v(sched)*sin(2*3.14159265*({fc})*time)
BSRCN   srcn     0        v = ({vdd})/2 - ({emf}*{amplitude})*sin(2*3.14159265*({fc})*time)
RSP     srcp     outp     {rtank}
RSN     srcn     outn     {rtank}
LP      outp     vmid     {ltank}
LN      outn     vmid     {ltank}
CP      outp     0        {ctank}
CN      outn     0        {ctank}

* ------------------------------------------------------------------------------
* Controller pins in the reset state, clock low
* ------------------------------------------------------------------------------
VHI     hi_src   0        dc {vdda}
VLO     lo_src   0        dc 0
RSA     hi_src   sel_a    50
RSB     lo_src   sel_b    50
REN     hi_src   det_en   50
RCK     lo_src   cmp_clk  50

* ------------------------------------------------------------------------------
* Detector path
* ------------------------------------------------------------------------------
XDET    outp outn pb sel_a sel_b det_en cmp_clk cmp vdda 0  sahbal_det
XLOADQ  cmpb cmp vdda 0 sg13g2_inv_1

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
