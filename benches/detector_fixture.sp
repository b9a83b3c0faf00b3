* ==============================================================================
* detector_fixture.sp    detector path on tuned tanks, reset state
* ==============================================================================
* Included by the detector decks, which give the peak amplitudes at OUTP and
* OUTN as the voltages of nodes envp and envn. The sources are raised by emf
* for the detector path's share of the tone, so the amplitudes are those at
* outp and outn.

.param fc        = 4g
.param rtank     = 190
.param ctank     = 0.47p
.param ltank     = {1/((2*3.14159265*fc)**2*0.5p)}
.param emf       = 1.05

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* pb comes from the top level's own bias core, so the pb units carry what
* they carry in the circuit at each corner.
VDDA    vdda     0        dc {vdda}
VMID    vmid     0        dc {vdd/2}
XBIAS   vdda     0        nb pb  bias_core

* ------------------------------------------------------------------------------
* LNA outputs, antiphase tones on tuned tanks
* ------------------------------------------------------------------------------
BSRCP   srcp     0        v = ({vdd})/2 + ({emf})*v(envp)*sin(2*3.14159265*({fc})*time)
BSRCN   srcn     0        v = ({vdd})/2 - ({emf})*v(envn)*sin(2*3.14159265*({fc})*time)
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
