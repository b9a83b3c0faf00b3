* ==============================================================================
* trim_fine.spice    half-unit LSB of the OUTN trim
* ==============================================================================
* Every series element of a trim_unit at twice its impedance, so the step is
* half the array's. It sits outside the common-centroid array because a half
* step needs no matching to the units: a 10% error in it is 0.01 dB.

.subckt trim_fine outn gate vss

* gate decoupling, half a unit's 37.5 fF
XCD     gate  vss   cap_cmim w=3.5u l=3.5u

* half the unit's coupling cap
XCS     outn  a     cap_cmim w=4.6u l=5.4u
* RA and RB twice the unit's, in the same 40:60 split about the switch
XRA     a     b     vss   rppd w=0.5u l=10u
* half the unit's switch, for twice its Ron
XSW     b     gate  c     vss   sg13_lv_nmos w=0.76u l=0.13u ng=2
XRB     c     vss   vss   rppd w=0.5u l=13u
.ends trim_fine
