* ==============================================================================
* ota.spice    shared-node servo amplifier with its dominant-pole capacitor
* ==============================================================================

.subckt ota inp inn out pb vdda vss

* ------------------------------------------------------------------------------
* Split tail with source degeneration
* ------------------------------------------------------------------------------
* The resistor between the two tail nodes carries no DC current, so it sets
* gm just under 2/R without costing headroom at 1.08 V.
xta    sa   pb   vdda vdda sg13_lv_pmos w=6u  l=1u ng=3   $ three pb units a side for slew at 1.08 V
xtb    sb   pb   vdda vdda sg13_lv_pmos w=6u  l=1u ng=3
xrd    sa   sb   vss       rppd w=0.5u l=18u b=9          $ 96 k, gm near 18 uS

* ------------------------------------------------------------------------------
* Input pair and mirror
* ------------------------------------------------------------------------------
xip    ad   inp  sa   sa   sg13_lv_pmos w=10u l=1u ng=2   $ weak inversion, body on source for headroom
xin    out  inn  sb   sb   sg13_lv_pmos w=10u l=1u ng=2
xld    ad   ad   vss  vss  sg13_lv_nmos w=8u  l=8u ng=2   $ long for output resistance and offset
xlo    out  ad   vss  vss  sg13_lv_nmos w=8u  l=8u ng=2

* ------------------------------------------------------------------------------
* Dominant pole
* ------------------------------------------------------------------------------
xcf    out  vss  cap_cmim w=122.5u l=122.5u              $ 22.5 pF, 20 pF at bcs

.ends ota
