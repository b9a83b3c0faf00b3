sahbal trim array conductance and capacitance per code
* ==============================================================================
* trim.sp    trim array admittance, 32 codes at 3.4, 4.0 and 4.5 GHz
* ==============================================================================
* OUTN is driven at the shared node's DC level; the array's admittance is the
* AC current into outn. Bits are driven through kit buffers as in the top level.

VDDA    vdda   0  dc {vdda}
VX      vx     0  dc {vdd/2}
VOUT    drive  0  dc {vdd/2+0.01} ac 1
VSENSE  drive  outn dc 0

VB0     b0  0  dc 0
VB1     b1  0  dc 0
VB2     b2  0  dc 0
VB3     b3  0  dc 0
VB4     b4  0  dc 0
XB0     t0  b0  vdda 0  sg13g2_buf_1
XB1     t1  b1  vdda 0  sg13g2_buf_1
XB2     t2  b2  vdda 0  sg13g2_buf_1
XB3     t3  b3  vdda 0  sg13g2_buf_1
XB4     t4  b4  vdda 0  sg13g2_buf_1

XDUT    outn vx t0 t1 t2 t3 t4 0  trim_array

.control
op
let supply = v(vdda)
set supply = "$&supply"
set step_min = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = $code
  alter vb0 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vb1 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vb2 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vb3 dc = $supply * (bit % 2)
  let bit = floor(bit / 2)
  alter vb4 dc = $supply * (bit % 2)
  ac lin 12 3.4e9 4.5e9
  let g = 1e6 * real(i(vsense))
  let c = 1e15 * imag(i(vsense)) / (2 * pi * frequency)
  let g34 = g[0]
  let g40 = g[6]
  let g45 = g[11]
  let c34 = c[0]
  let c40 = c[6]
  let c45 = c[11]
  echo "g_3g4_us_$code = $&g34"
  echo "g_4g0_us_$code = $&g40"
  echo "g_4g5_us_$code = $&g45"
  echo "c_3g4_ff_$code = $&c34"
  echo "c_4g0_ff_$code = $&c40"
  echo "c_4g5_ff_$code = $&c45"

  * vectors stay in their own plot, so the last code's figures travel as variables
  if $code > 0
    let least = $step_min
    let step = g34 - $last34
    if step < least
      let least = step
    end
    let step = g40 - $last40
    if step < least
      let least = step
    end
    let step = g45 - $last45
    if step < least
      let least = step
    end
    set step_min = "$&least"
  end
  set last34 = "$&g34"
  set last40 = "$&g40"
  set last45 = "$&g45"
end
echo "step_min_us = $step_min"
.endc
.end
