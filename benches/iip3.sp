sahbal two-tone intermodulation
* ==============================================================================
* iip3.sp    two tones 10 MHz apart at two levels, at the balance code
* ==============================================================================
* Tones at 3.995 and 4.005 GHz; the third-order products fall at 3.985 and
* 4.015 GHz. A 200 ns window holds whole periods of all four. The same run
* with no input gives the numerical floor at the product frequencies. At
* -20 dBm a tone the products rise 3.5 dB per dB (higher-order terms, with
* the detector switches at 0 V), so the levels are -40 and -30 dBm.

.include ../circuits/sahbal.spice

.param tone_dbm=-40 drive=1 emf={drive*sqrt(8*50*10**((tone_dbm-30)/10))}
.param b0=0 b1=0 b2=0 b3=1 b4=1 b5=0

VDDL    vddl    0     dc {vdd}
VDDA    vdda    0     dc {vdda}
VS1     emf1    0     dc 0 ac 1 sin(0 {emf} 3.995e9)
VS2     emf2    emf1  dc 0 sin(0 {emf} 4.005e9)
RS      emf2    rfin  50
CPAD    rfin    0     100f

* controller pins held after calibration
VT0     t0      0     dc {b0*vdda}
VT1     t1      0     dc {b1*vdda}
VT2     t2      0     dc {b2*vdda}
VT3     t3      0     dc {b3*vdda}
VT4     t4      0     dc {b4*vdda}
VT5     t5      0     dc {b5*vdda}
VLO     lo      0     dc 0
XDUT    rfin outp outn vddl vdda 0 t0 t1 t2 t3 t4 t5 lo lo lo lo cmp sahbal

.save v(rfin) v(outp) v(outn) v(xdut.vx)

* KLU cuts the three transients' time several-fold; this deck runs no .noise
.options klu

.control
* balance code: least small-signal imbalance at 4 GHz, as calibration seeks
let best = 100
let bestcode = 24
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit = $code
  let b0v = bit % 2
  let bit = floor(bit / 2)
  let b1v = bit % 2
  let bit = floor(bit / 2)
  let b2v = bit % 2
  let bit = floor(bit / 2)
  let b3v = bit % 2
  let bit = floor(bit / 2)
  let b4v = bit % 2
  let b5v = floor(bit / 2)
  alterparam b0 = $&b0v
  alterparam b1 = $&b1v
  alterparam b2 = $&b2v
  alterparam b3 = $&b3v
  alterparam b4 = $&b4v
  alterparam b5 = $&b5v
  reset
  ac lin 1 4e9 4e9
  let imbalance = abs(db((v(outp)-v(xdut.vx))/(v(outn)-v(xdut.vx))))
  if imbalance < best
    let best = imbalance
    let bestcode = $code
  end
end
echo "code = $&bestcode"
echo "ac_imbalance_db = $&best"

* trim pins at that code
let bit = bestcode
let b0v = bit % 2
let bit = floor(bit / 2)
let b1v = bit % 2
let bit = floor(bit / 2)
let b2v = bit % 2
let bit = floor(bit / 2)
let b3v = bit % 2
let bit = floor(bit / 2)
let b4v = bit % 2
let b5v = floor(bit / 2)
alterparam b0 = $&b0v
alterparam b1 = $&b1v
alterparam b2 = $&b2v
alterparam b3 = $&b3v
alterparam b4 = $&b4v
alterparam b5 = $&b5v
set filetype=ascii

* lower level
alterparam tone_dbm = -40
reset
tran 1p 230n 0 5p
write iip3_low.raw v(rfin) v(outp) v(outn)

* upper level, 10 dB higher: the two-tone level of the plan
alterparam tone_dbm = -30
reset
tran 1p 230n 0 5p
write iip3_high.raw v(rfin) v(outp) v(outn)

* no input
alterparam drive = 0
reset
tran 1p 230n 0 5p
write iip3_floor.raw v(rfin) v(outp) v(outn)
.endc
.end
