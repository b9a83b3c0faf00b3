* ==============================================================================
* coil.spice    lumped off-core coil, Q of 10 at 4 GHz
* ==============================================================================

.subckt coil a b l=1n
* series loss sets Q = 2*pi*4G*L/R = 10
L1 a mid {l}
R1 mid b {2*3.14159265*4e9*l/10}
.ends coil
