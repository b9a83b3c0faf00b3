* ==============================================================================
* lna_core.spice    current-reuse noise-cancelling balun LNA core
* ==============================================================================
* src is M1's source, where the off-core input coil L3 brings VDDL in.

.subckt lna_core rfin src outp outn vx vg2 irep vddl vss

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* 8.4 pF DC block keeps RFIN at 0 V. It is large because the match turns
* capacitive toward 4.5 GHz.
XCDC    rfin  src   cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Common-gate PMOS
* ------------------------------------------------------------------------------
* 24 units of 25 um at 1.2 mA, gm + gmb near 20 mS for the 50 ohm match.
* L of 0.15 um keeps its current within 20% of 24 replicas at 0.36 V drain-source
XM1     outp  irep  src   vddl  sg13_lv_pmos w=600u l=0.15u ng=120
* replica, one unit of M1, sets M1's VSG from the 50 uA bias current
XMREP   irep  irep  vddl  vddl  sg13_lv_pmos w=25u l=0.15u ng=5
* 4 pF holds M1's gate at RF ground against VDDL
XCG1    irep  vddl  cap_cmim w=52u l=52u

* ------------------------------------------------------------------------------
* Common-source NMOS
* ------------------------------------------------------------------------------
* 10 pF coupling, ten times Cgs2, so M2's gate sees 90% of the input
XCC     src   g2    cap_cmim w=82u l=82u
* 5.2 kohm with Cc puts the servo's gate pole near 3 MHz
XRB     vg2   g2    vss   rppd w=0.5u l=10u
* gm2 about 1.1 gm1 at gm/Id near 20, since a wider M2 added more gate noise than gm
XM2     outn  g2    vss   vss   sg13_lv_nmos w=450u l=0.15u ng=90

* ------------------------------------------------------------------------------
* Tank shunts
* ------------------------------------------------------------------------------
* 460 ohm with the coil's loss and M1's output resistance gives about 200 ohm,
* sized for balance at code 12 at tt
XR1     outp  vx    vss   rppd w=2u l=3.3u
* OUTN has no fixed shunt: M2's output resistance and L2's loss already
* make the 21 units of G0 that the trim law needs, and the trim array adds the rest.

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
CWP     outp  vss   20f
CWN     outn  vss   20f
CWS     src   vss   30f
.ends lna_core
