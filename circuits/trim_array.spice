* ==============================================================================
* trim_array.spice    5-bit binary conductance trim on OUTN
* ==============================================================================
* vx is kept as a port of the block, but nothing inside connects to it.

.subckt trim_array outn vx t0 t1 t2 t3 t4 vss

* gate decoupling
* Each unit's gate sees part of OUTN's swing, so a bit line needs an RF ground in
* proportion to its units: 37.5 fF a unit keeps every bit's weight equal at 4.5 GHz.
XCD0    t0    vss   cap_cmim w=5u l=5u
XCD1    t1    vss   cap_cmim w=5u l=10u
XCD2    t2    vss   cap_cmim w=10u l=10u
XCD3    t3    vss   cap_cmim w=10u l=20u
XCD4    t4    vss   cap_cmim w=20u l=20u

* bit 0
XU0     outn  vx  t0  vss  trim_unit

* bit 1
XU1     outn  vx  t1  vss  trim_unit
XU2     outn  vx  t1  vss  trim_unit

* bit 2
XU3     outn  vx  t2  vss  trim_unit
XU4     outn  vx  t2  vss  trim_unit
XU5     outn  vx  t2  vss  trim_unit
XU6     outn  vx  t2  vss  trim_unit

* bit 3
XU7     outn  vx  t3  vss  trim_unit
XU8     outn  vx  t3  vss  trim_unit
XU9     outn  vx  t3  vss  trim_unit
XU10    outn  vx  t3  vss  trim_unit
XU11    outn  vx  t3  vss  trim_unit
XU12    outn  vx  t3  vss  trim_unit
XU13    outn  vx  t3  vss  trim_unit
XU14    outn  vx  t3  vss  trim_unit

* bit 4
XU15    outn  vx  t4  vss  trim_unit
XU16    outn  vx  t4  vss  trim_unit
XU17    outn  vx  t4  vss  trim_unit
XU18    outn  vx  t4  vss  trim_unit
XU19    outn  vx  t4  vss  trim_unit
XU20    outn  vx  t4  vss  trim_unit
XU21    outn  vx  t4  vss  trim_unit
XU22    outn  vx  t4  vss  trim_unit
XU23    outn  vx  t4  vss  trim_unit
XU24    outn  vx  t4  vss  trim_unit
XU25    outn  vx  t4  vss  trim_unit
XU26    outn  vx  t4  vss  trim_unit
XU27    outn  vx  t4  vss  trim_unit
XU28    outn  vx  t4  vss  trim_unit
XU29    outn  vx  t4  vss  trim_unit
XU30    outn  vx  t4  vss  trim_unit

* always off, pairs bit 0 in the common centroid
XU31    outn  vx  vss  vss  trim_unit
.ends trim_array

* ------------------------------------------------------------------------------
* One unit
* ------------------------------------------------------------------------------
* CS blocks DC, so the switch's source sits at 0 V on RB and its gate gets the
* whole bit-line swing. The switch splits the resistor: an open unit leaves CS,
* RA and the drain on OUTN, about as much capacitance as a closed one.

.subckt trim_unit outn vx gate vss
* 74.5 fF, 540 ohm at 4 GHz; a larger plate adds more fringe on OUTN than it saves
XCS     outn  a     cap_cmim w=9.2u l=5.4u
* RA is 40% of the length, where closed and open units load OUTN alike
XRA     a     b     vss   rppd w=0.5u l=5u
* Ron near 10% of the unit at tt; ng=2 leaves node b the small middle diffusion
XSW     b     gate  c     vss   sg13_lv_nmos w=1.5u l=0.13u ng=2
* sets the step with RA: 146 uS at tt and 4 GHz
XRB     c     vss   vss   rppd w=0.5u l=6.5u
.ends trim_unit
