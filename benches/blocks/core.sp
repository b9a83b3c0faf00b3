sahbal core: M1 current against its replica, and the input impedance
* ==============================================================================
* core.sp    LNA core alone with its off-core coils
* ==============================================================================
* The replica takes the tt bias current at every corner, VX is held at half
* the rail and M2's gate at a fixed bias, so M1's current is set by the
* replica alone. The input is driven through 50 ohm.

.include ../../circuits/coil.spice

.param irep=43u

VDDL    vddl   0      dc {vdd}
VSENSE  vddl   feed   dc 0
IREP    irep   0      dc {irep}
VX      vx     0      dc {vdd/2}
VG2     vg2    0      dc 0.45
VIN     drive  0      dc 0 ac 1
RS      drive  rfin   50

* the top level's coil values
XL3     feed   src    coil l=1.31n
XL1     outp   vx     coil l=2.94n
XL2     vx     outn   coil l=2.78n

XDUT    rfin src outp outn vx vg2 irep vddl 0  lna_core

.control
op
let m1 = i(vsense)
let ratio = m1 / @irep[dc]
let m1_ma = 1e3 * m1
print ratio
echo "m1_ma = $&m1_ma"

ac lin 3 3.5e9 4.5e9
let zin = v(rfin) / ((v(drive) - v(rfin)) / 50)
let zre = real(zin[1])
let zim = imag(zin[1])
echo "zin_re_4g0_ohm = $&zre"
echo "zin_im_4g0_ohm = $&zim"
.endc
.end
