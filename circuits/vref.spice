* ==============================================================================
* vref.spice    half-rail reference for the shared-node servo
* ==============================================================================

.subckt vref vddl vss vref

* divider, 4 uA at 0.8 V
xrtop  vddl vref vss rppd w=0.5u l=19u b=9   $ 100 k
xrbot  vref vss  vss rppd w=0.5u l=19u b=9   $ equal to xrtop

* filter, 1.6 MHz with the 50 k source
xcf    vref vss cap_cmim w=36.5u l=36.5u     $ 2 pF

.ends vref
