sahbal half-unit trim conductance and capacitance, off and on
* ==============================================================================
* trim_fine.sp    half-unit LSB admittance at 3.4, 4.0 and 4.5 GHz
* ==============================================================================
* OUTN is driven at the shared node's DC level; the unit's admittance is the
* AC current into outn. The bit is driven through a kit buffer as in the top
* level.

VDDA    vdda   0  dc {vdda}
VOUT    drive  0  dc {vdd/2+0.01} ac 1
VSENSE  drive  outn dc 0

VBF     bf  0  dc 0
XBF     tf  bf  vdda 0  sg13g2_buf_1

XDUT    outn tf 0  trim_fine

.control
op
let supply = v(vdda)
set supply = "$&supply"
foreach state 0 1
  alter vbf dc = $supply * $state
  ac lin 12 3.4e9 4.5e9
  let g = 1e6 * real(i(vsense))
  let c = 1e15 * imag(i(vsense)) / (2 * pi * frequency)
  let g34 = g[0]
  let g40 = g[6]
  let g45 = g[11]
  let c34 = c[0]
  let c40 = c[6]
  let c45 = c[11]
  echo "g_fine_3g4_us_$state = $&g34"
  echo "g_fine_4g0_us_$state = $&g40"
  echo "g_fine_4g5_us_$state = $&g45"
  echo "c_fine_3g4_ff_$state = $&c34"
  echo "c_fine_4g0_ff_$state = $&c40"
  echo "c_fine_4g5_ff_$state = $&c45"
end
.endc
.end
