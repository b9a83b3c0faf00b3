* ==============================================================================
* trim_array.spice    5-bit binary conductance trim on OUTN
* ==============================================================================

.subckt trim_array outn vx t0 t1 t2 t3 t4 vss

* gate decoupling
* The switch gates couple OUTN's swing onto each bit line, in proportion to the
* units on it, and a kit buffer is no RF ground. 216 fF on every line keeps the
* binary weights at 4.5 GHz.
XCD0    t0    vss  cap_cmim w=12u l=12u
XCD1    t1    vss  cap_cmim w=12u l=12u
XCD2    t2    vss  cap_cmim w=12u l=12u
XCD3    t3    vss  cap_cmim w=12u l=12u
XCD4    t4    vss  cap_cmim w=12u l=12u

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
.ends trim_array

* ------------------------------------------------------------------------------
* One unit
* ------------------------------------------------------------------------------
* The switch sits at the VX end, so an open unit leaves only the resistor's own
* capacitance on OUTN and the code moves OUTN's load little.

.subckt trim_unit outn vx gate vss
XR      mid   vx    vss   rppd w=0.5u l=11u
* Ron about 1 kohm at tt, 15% of the unit, and 3 kohm at ss_cold
XSW     outn  gate  mid   vss   sg13_lv_nmos w=2u l=0.13u ng=1
.ends trim_unit
