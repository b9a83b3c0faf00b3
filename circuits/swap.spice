* ==============================================================================
* swap.spice    detector input swap, four NMOS switches
* ==============================================================================

.subckt swap outp outn da db sel_a sel_b vss

* Each LNA output carries one switch of each select, so both outputs see the
* same load in every state. The shared drain of the two fingers faces the LNA
* output. Ron is near 850 ohm at tt, a fifth of the detector's reactance at
* 4 GHz. Wider switches would pass more swing at ss_cold but break the 30 fF
* load at tt.
xma1    outp   sel_a  da     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
xma2    outn   sel_a  db     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
xmb1    outn   sel_b  da     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2
xmb2    outp   sel_b  db     vss    sg13_lv_nmos  w=4u   l=0.13u ng=2

.ends swap
