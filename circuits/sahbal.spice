* ==============================================================================
* sahbal.spice    sahbal top level: LNA, trim loop and mixer loads
* ==============================================================================
* Leaf blocks come from their own files, which the decks include ahead of this one.
* The signal path is a subcircuit of its own so that the loop benches can
* break the servo between it and the OTA.

.subckt sahbal_rf rfin outp outn vx vg2 irep tf t0 t1 t2 t3 t4 vddl vss
XCORE   rfin src outp outn vx vg2 irep vddl vss  lna_core
XTRIM   outn vx t0 t1 t2 t3 t4 vss             trim_array
XFINE   outn tf vss                            trim_fine
XDECAP  vx vss                                  decap

* off-core coils, Q of 10
* L1 and L2 put the tanks' peak near 4 GHz at tt with the extracted core, the
* scale that gives the least gain ripple at ss_cold, whose larger capacitance
* pulls the peak lowest
XL3     vddl src   coil l=1.31n
XL1     outp vx    coil l=2.94n
XL2     vx   outn  coil l=2.78n

* routes from the core's edge to the coils' pads
* The drawn core's extraction holds its own wiring. These routes lie outside
* it, so they stay estimated loads until the top level is drawn.
CWS     src  vss   10f
CWP     outp vss   10f
CWN     outn vss   10f

* mixer input
XMIXP   outp vss   cap_cmim w=10u l=10u
XMIXN   outn vss   cap_cmim w=10u l=10u

.ends sahbal_rf

* ------------------------------------------------------------------------------
* Detector path with its controller pins
* ------------------------------------------------------------------------------
* Path A stays on whenever sel_b is low, after done too, so each output
* always carries one closed switch and one detector input. Its load is then
* the same during and after calibration, and da and db are never left
* floating.
*
* sa and sb come from two cross-coupled NOR gates, so that one path's
* switches open before the other's close. With sa from an OR gate and sb
* from a buffer, sa fell one gate later than sb rose at the swap; for those
* picoseconds xp and xn were shorted while they carry antiphase tones, which
* left opposite charges of a few mV on the two follower gates. They faded
* with the gate resistor's time constant, and 55 ns after the swap the pair
* was still 1.9 mV from its settled difference (tt).
.subckt sahbal_det outp outn pb sel_a sel_b det_en cmp_clk cmp vdda vss
XISB    sbn sel_b       vdda vss  sg13g2_inv_1
XNA     na  sel_a  sbn  vdda vss  sg13g2_nor2_1
XBSA    sa  na     sb   vdda vss  sg13g2_nor2_1
XBSB    sb  sbn    sa   vdda vss  sg13g2_nor2_1
XBEN    en  det_en      vdda vss  sg13g2_buf_1
XBCK    ck  cmp_clk     vdda vss  sg13g2_buf_1
XBQ     cmp q           vdda vss  sg13g2_buf_1

XSWAP   outp outn da db sa sb vss               swap
XDETA   da deta en pb vdda vss                  envdet
XDETB   db detb en pb vdda vss                  envdet
* A detector's output falls as its amplitude rises, so A goes to inn and
* q is high when detector A sees the larger amplitude.
XCMP    detb deta ck q pb vdda vss              strongarm
.ends sahbal_det

.subckt sahbal rfin outp outn vddl vdda vss trim0 trim1 trim2 trim3 trim4 trim5
+ sel_a sel_b det_en cmp_clk cmp

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
XRF     rfin outp outn vx vg2 irep tf t0 t1 t2 t3 t4 vddl vss  sahbal_rf

* ------------------------------------------------------------------------------
* Bias and shared-node servo
* ------------------------------------------------------------------------------
XBIAS   vdda vss irep nb pb                     bias
XVREF   vddl vss vref                           vref
XOTA    vx vref vg2 pb vdda vss                 ota

* ------------------------------------------------------------------------------
* Balance detection
* ------------------------------------------------------------------------------
XDET    outp outn pb sel_a sel_b det_en cmp_clk cmp vdda vss  sahbal_det

* ------------------------------------------------------------------------------
* Trim pins
* ------------------------------------------------------------------------------
* trim0 is the half-unit LSB; trim1 to trim5 are the array's bits 0 to 4.
XBTF    tf  trim0   vdda vss  sg13g2_buf_1
XBT0    t0  trim1   vdda vss  sg13g2_buf_1
XBT1    t1  trim2   vdda vss  sg13g2_buf_1
XBT2    t2  trim3   vdda vss  sg13g2_buf_1
XBT3    t3  trim4   vdda vss  sg13g2_buf_1
XBT4    t4  trim5   vdda vss  sg13g2_buf_1
.ends sahbal
