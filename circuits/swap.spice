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
* stayed in both swap states: 0.47 dB at ss_cold. 300 fF, fifteen times a
* follower gate, so the load seen from each output is about the gate alone.
* Bottom plates on xp and xn, so that their 3 fF to the substrate load the
* detector side and not the LNA outputs.
xcp     outp   xp     cap_cmim  w=14.1u l=14.1u
xcn     outn   xn     cap_cmim  w=14.1u l=14.1u
* bottom plates: 7 aF/um2 over 199 um2 and 27.5 aF/um over 56 um
cbp     xp     vss    3f
cbn     xn     vss    3f

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Each output carries one switch of each select, so both outputs see the
* same load in every state. With 1.08 V of gate drive at 0 V, Ron is a few
* hundred ohms at every corner, well under the gate's reactance at 4 GHz.
xma1    xp     sel_a  da     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
xma2    xn     sel_a  db     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
xmb1    xn     sel_b  da     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
xmb2    xp     sel_b  db     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2

.ends swap
