sahbal two-tone intermodulation
* ==============================================================================
* iip3.sp    two tones 10 MHz apart at -30 dBm each, code 12
* ==============================================================================
* Tones at 3.995 and 4.005 GHz; the third-order products fall at 3.985 and
* 4.015 GHz. A 200 ns window holds whole periods of all four.

.include ../circuits/sahbal.spice

.param tone_dbm=-30 emf={sqrt(8*50*10**((tone_dbm-30)/10))}

VDDL    vddl    0     dc {vdd}
VDDA    vdda    0     dc {vdda}
VS1     emf1    0     dc 0 sin(0 {emf} 3.995e9)
VS2     emf2    emf1  dc 0 sin(0 {emf} 4.005e9)
RS      emf2    rfin  50
CPAD    rfin    0     100f

* controller pins held at code 12 after calibration
VLO     lo      0     dc 0
VHI     hi      0     dc {vdda}
XDUT    rfin outp outn vddl vdda 0 lo lo hi hi lo lo lo lo lo cmp sahbal

.save v(rfin) v(outp) v(outn)

.control
tran 1p 230n 0 5p
set filetype=ascii
write iip3.raw
.endc
.end
