* ==============================================================================
* envdet.spice    PMOS source-follower envelope detector
* ==============================================================================

.subckt envdet in out en pb vdda vss

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* in is the follower's gate; its coupling cap (600 fF) is in the swap block,
* ahead of the switches. 8 kohm of rhigh to vss (5.3 to 10.7 kohm over the
* corners), 5 ns with the coupling cap, and the DC path of the switches too.
* The swap's charge injection leaves the gate a few mV off its DC, and on the
* bias cell's own current at ss_cold 24 kohm (15 ns) still left 1.66 mV in
* the pair 55 ns after the swap. Each output's real load is 125 uS.
xrb     in     vss    vss       rhigh     w=0.5u l=2.4u

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
* Body on source in its own n-well, so the output moves by n times more than
* with the body on vss. Its threshold mismatch sets most of the pair's
* offset, 1.4 mV sigma between the two at 4.8 um2, so W is as wide as the
* load on the LNA outputs allows. L stays at 0.3 um because the inverted
* channel's capacitance, which goes when the detectors turn off at done,
* grows as I*L^2. W/L of 53 at 1.6 uA keeps it in weak inversion for slope.
xmf     vss    in     out    out    sg13_lv_pmos  w=16u  l=0.3u  ng=4

* ------------------------------------------------------------------------------
* Current source, 1.6 uA from the pb unit
* ------------------------------------------------------------------------------
* pb is the bias cell's own gate line and also sets irep, so a few mV on it
* move M1's gate and kick VX. The strings hang on a local copy pbl behind
* 100 kohm and 2 pF, 200 ns, which spreads what charge is left over many
* servo time constants.
xrpb    pb     pbl    vdda      rppd      w=0.5u l=192u
xcpb    pbl    vdda   cap_cmim  w=36.5u l=36.5u

* Two strings of two series 1.6u/1u units, each string two fifths of the pb
* unit's W/L, so 1.6 uA in all (1.07 uA at ss_cold, where pb's unit carries
* 1.33 uA). At 0.8 uA the hold node's 0.3 pF settled a 2.5 dB step to only
* 0.21 mV in 55 ns at ss_cold; at 1.6 uA, 0.011 mV, for 12% less slope and
* 0.9 fF more load change at done. The strings add about 0.5 mV to the
* pair's sigma.
xmu1    n1     pbl    vdda   vdda   sg13_lv_pmos  w=1.6u l=1u    ng=1
xmu2    drn    pbl    n1     vdda   sg13_lv_pmos  w=1.6u l=1u    ng=1
xmu5    n5     pbl    vdda   vdda   sg13_lv_pmos  w=1.6u l=1u    ng=1
xmu6    drn    pbl    n5     vdda   sg13_lv_pmos  w=1.6u l=1u    ng=1

* The strings' channel charge falls by a third when they go from zero VDS
* (off) to saturation (on). A third of their gate area, inverted only while
* en is high, takes that charge back at the same Vov, so pbl barely moves.
xmcomp  en     pbl    en     vdda   sg13_lv_pmos  w=1.6u l=1.35u ng=1

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* The switch sits at the drain end, so that the strings stay on vdda when off
* and no node is left to leakage. out is pulled to vss when off, which turns
* the follower off and gives the output a DC level.
xmin    enb    en     vdda   vdda   sg13_lv_pmos  w=0.5u l=0.13u ng=1
xnin    enb    en     vss    vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1
xnsw    drn    en     out    vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
xnoff   out    enb    vss    vss    sg13_lv_nmos  w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
* 100 fF, with the comparator's input about 0.2 pF, tau near 7 ns at 1.6 uA
xch     out    vss    cap_cmim  w=8.2u  l=8.2u

.ends envdet
