* ==============================================================================
* swap.spice    detector input coupling and swap, four NMOS switches
* ==============================================================================

.subckt swap outp outn da db sel_a sel_b vss

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------
* The coupling caps sit ahead of the switches, so every switch passes the
* tone at the detector gates' DC of 0 V and sees a gate drive of the full
* VDDA. Behind the switches, OUTP's DC (VX plus L1's drop) and OUTN's (VX
* less L2's drop) differed by 15 to 21 mV, and the higher Ron on OUTP's side
* stayed in both swap states: 0.47 dB at ss_cold. 600 fF, about seventeen
* times the capacitance behind it, so that 0.91 of the tone at the output
* reaches the follower gate (tt). Bottom plates on xp and xn, so that their
* 5 fF to the substrate load the detector side and not the LNA outputs.
xcp     outp   xp     cap_cmim  w=20u   l=20u
xcn     outn   xn     cap_cmim  w=20u   l=20u
* bottom plates: 7 aF/um2 over 400 um2 and 27.5 aF/um over 80 um
cbp     xp     vss    5f
cbn     xn     vss    5f

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Each output carries one switch of each select, so both outputs see the
* same load in every state. With 1.08 V of gate drive at 0 V, Ron stays
* well under the gate's reactance at 4 GHz at every corner. Each um of
* switch width adds about 2 fF on each output, and going from 4 um to 2 um
* lost only 0.3% of the tone at the gate, so that capacitance went to the
* follower. The real load on each output rose by 35 to 70 uS with it.
xma1    xp     sel_a  da     vss    sg13_lv_nmos  w=2u   l=0.13u ng=2
xma2    xn     sel_a  db     vss    sg13_lv_nmos  w=2u   l=0.13u ng=2
xmb1    xn     sel_b  da     vss    sg13_lv_nmos  w=2u   l=0.13u ng=2
xmb2    xp     sel_b  db     vss    sg13_lv_nmos  w=2u   l=0.13u ng=2

.ends swap
