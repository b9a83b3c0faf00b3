sahbal detector path admittance at each output in one state
* ==============================================================================
* model_loads.sp    detector path load on OUTP and OUTN
* ==============================================================================
* The detector path alone, its pb from the bias cell's core as in the top
* level. Each output is held at the shared node's DC by a source that carries
* the AC drive, one output at a time. The state arrives as en, sa and sb:
* after done (all 0, path A closed), pass 1 (1 1 0) or pass 2 (1 0 1).

.param en=0 sa=0 sb=0

VDDA    vdda     0        dc {vdda}
XCORE   vdda 0 nb pb      bias_core

VP      drivep   0        dc {vdd/2} ac 1
VSENP   drivep   outp     dc 0
VN      driven   0        dc {vdd/2} ac 0
VSENN   driven   outn     dc 0

VSA     sel_a    0        dc {sa*vdda}
VSB     sel_b    0        dc {sb*vdda}
VEN     det_en   0        dc {en*vdda}
VCK     cmp_clk  0        dc 0

XDET    outp outn pb sel_a sel_b det_en cmp_clk cmp vdda 0  sahbal_det
XLOADQ  cmpb cmp vdda 0 sg13g2_inv_1

.control
op
print v(pb) v(xdet.deta) v(xdet.detb)

ac lin 12 3.4e9 4.5e9
let g = 1e6 * real(i(vsenp))
let c = 1e15 * imag(i(vsenp)) / (2 * pi * real(frequency))
let g_outp_3g4_us = g[0]
let g_outp_4g0_us = g[6]
let g_outp_4g5_us = g[11]
let c_outp_3g4_ff = c[0]
let c_outp_4g0_ff = c[6]
let c_outp_4g5_ff = c[11]
print g_outp_3g4_us g_outp_4g0_us g_outp_4g5_us c_outp_3g4_ff c_outp_4g0_ff c_outp_4g5_ff

alter @vp[acmag] = 0
alter @vn[acmag] = 1
ac lin 12 3.4e9 4.5e9
let g = 1e6 * real(i(vsenn))
let c = 1e15 * imag(i(vsenn)) / (2 * pi * real(frequency))
let g_outn_3g4_us = g[0]
let g_outn_4g0_us = g[6]
let g_outn_4g5_us = g[11]
let c_outn_3g4_ff = c[0]
let c_outn_4g0_ff = c[6]
let c_outn_4g5_ff = c[11]
print g_outn_3g4_us g_outn_4g0_us g_outn_4g5_us c_outn_3g4_ff c_outn_4g0_ff c_outn_4g5_ff
.endc
.end
