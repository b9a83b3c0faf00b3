* ==============================================================================
* lna_core.spice    current-reuse noise-cancelling balun LNA core
* ==============================================================================
* src is M1's source, where the off-core input coil L3 brings VDDL in.

.subckt lna_core rfin src outp outn vx vg2 irep vddl vss

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* 8.4 pF DC block keeps RFIN at 0 V. It is large because the match turns
* capacitive toward 4.5 GHz. Top plate on RFIN, so the bottom plate's
* substrate capacitance sits on src with M1's source.
XCDC    rfin  src   cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Common-gate PMOS
* ------------------------------------------------------------------------------
* 32 units of 15 um, 1.4 mA at tt from the 43 uA replica current, so gm + gmb
* stays near 20 mS with less source capacitance than a wider device at less current
XM1     outp  irep  src   vddl  sg13_lv_pmos w=480u l=0.15u ng=96
* replica, one unit of M1 as three 5 um fingers, sets M1's VSG from the bias current
XMREP   irep  irep  srep  vddl  sg13_lv_pmos w=15u l=0.15u ng=3
* 220 ohm is about twice 32 times L3's 3.3 ohm. Half copies the drop at M1's
* source, and half makes up for the replica's VSD, which is 0.02 (ff_hot) to
* 0.24 V (ss, bcs passives) above M1's. A drain resistor would lift ff_hot,
* where the replica nears triode, up to three times as much as ss.
XRS     vddl  srep  vss   rppd w=2u l=1.44u
* 4 pF holds M1's gate at RF ground against VDDL
XCG1    irep  vddl  cap_cmim w=52u l=52u

* ------------------------------------------------------------------------------
* Common-source NMOS
* ------------------------------------------------------------------------------
* 10 pF coupling, so M2's gate sees over 95% of the input. Bottom plate on g2.
XCC     src   g2    cap_cmim w=82u l=82u
* 5.2 kohm with Cc puts the servo's gate pole near 3 MHz
XRB     vg2   g2    vss   rppd w=0.5u l=10u
* 270 um at minimum length: a wider M2 loads the input with more gate
* capacitance than it gains in gm, and the stack current already runs it near gm/Id of 15
XM2     outn  g2    vss   vss   sg13_lv_nmos w=270u l=0.13u ng=54

* ------------------------------------------------------------------------------
* Tank shunts
* ------------------------------------------------------------------------------
* with the coil's loss and M1's output resistance, sized for balance at code 12 at tt
XR1     outp  vx    vss   rppd w=2u l=3.58u
* OUTN has no fixed shunt: M2's output resistance and L2's loss already
* make the G0 that the trim law needs, and the trim array adds the rest.

.ends lna_core
