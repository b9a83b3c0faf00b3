sahbal noise on the differential output
* ==============================================================================
* noise.sp    noise density and contributions, 3.4 to 4.5 GHz
* ==============================================================================
* The source resistor is noiseless, so inoise is the DUT's own noise referred
* to the source EMF and the figure can be referred to a 290 K source.

.include rf_fixture.sp

VS      emf     0     dc 0 ac 1
RS      emf     rfin  50 noisy=0

.control
op
print v(rfin) v(xdut.vx) i(vddl) i(vdda) @n.xdut.xbias.xsink.xsink.nsg13_lv_nmos[ids]
noise v(outp,outn) vs lin 23 3.4e9 4.5e9 1
setplot noise1
set filetype=ascii
write noise.raw all
.endc
.end
