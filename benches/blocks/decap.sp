sahbal decap: capacitance and impedance at the shared node
* ==============================================================================
* decap.sp    shared-node decoupling capacitor across the band
* ==============================================================================

VX      drive  0   dc {vdd/2} ac 1
VSENSE  drive  vx  dc 0

XDUT    vx 0  decap

.control
ac lin 12 3.4e9 4.5e9
let c = 1e12 * imag(i(vsense)) / (2 * pi * frequency)
let z = 1 / mag(i(vsense))
let c40 = c[6]
let z34 = z[0]
let z45 = z[11]
echo "c_4g0_pf = $&c40"
echo "z_3g4_ohm = $&z34"
echo "z_4g5_ohm = $&z45"
.endc
.end
