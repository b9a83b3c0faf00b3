* ==============================================================================
* ota.spice    shared-node servo amplifier with its dominant-pole capacitor
* ==============================================================================

.subckt ota inp inn out pb vdda vss

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
xtail  tail pb   vdda vdda sg13_lv_pmos w=6u  l=1u ng=3   $ three pb units, 6 uA

* ------------------------------------------------------------------------------
* Input pair and mirror
* ------------------------------------------------------------------------------
* The pair sits at the edge of weak inversion. A shorter or wider device raises
* gm per uA, which costs slew at the same loop bandwidth, and a longer one runs
* the tail out of headroom at 1.08 V with the inputs at 0.36 V.
xip    ad   inp  tail tail sg13_lv_pmos w=4u  l=1u ng=1   $ gm near 38 uS at 3 uA
xin    out  inn  tail tail sg13_lv_pmos w=4u  l=1u ng=1
xld    ad   ad   vss  vss  sg13_lv_nmos w=4u  l=2u ng=1   $ short, so its pole stays far above the loop's crossing
xlo    out  ad   vss  vss  sg13_lv_nmos w=4u  l=2u ng=1

* ------------------------------------------------------------------------------
* Dominant pole
* ------------------------------------------------------------------------------
* 8.5 pF: the slew rate (tail over Cf) reaches 0.2 V/us at ss_cold, and the
* loop's crossing stays far enough below the Rb-Cc gate pole for 59 degrees
xcf    out  vss  cap_cmim w=75u  l=75u                   $ 8.5 pF

.ends ota
