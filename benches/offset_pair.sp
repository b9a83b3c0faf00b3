sahbal detector pair offset, one mismatch sample
* ==============================================================================
* offset_pair.sp    detector pair offset at the operating point
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* pb comes from the top level's own bias core, so the pb units carry what
* they carry in the circuit at each corner.
VDDA    vdda     0        dc {vdda}
XBIAS   vdda     0        nb pb  bias_core

* ------------------------------------------------------------------------------
* Detector pair at DC, reset state
* ------------------------------------------------------------------------------
* The pair's offset with the tone differs from its DC offset by less than 1%,
* so the operating point gives it.
VOUTP   outp     0        dc {vdd/2}
VOUTN   outn     0        dc {vdd/2}
VHI     hi_src   0        dc {vdda}
VLO     lo_src   0        dc 0
RSA     hi_src   sel_a    50
RSB     lo_src   sel_b    50
REN     hi_src   det_en   50
RCK     lo_src   cmp_clk  50
XDET    outp outn pb sel_a sel_b det_en cmp_clk cmp vdda 0  sahbal_det
XLOADQ  cmpb cmp vdda 0 sg13g2_inv_1

.control
op
let pair_offset_mv = (v(xdet.deta) - v(xdet.detb))*1000
print pair_offset_mv
.endc
.end
