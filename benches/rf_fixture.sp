* ==============================================================================
* rf_fixture.sp    supplies, held controller pins and the DUT
* ==============================================================================
* Included by the small-signal decks. The trim code arrives as b0..b5.

.param b0=0 b1=0 b2=0 b3=1 b4=1 b5=0

* supplies
VDDL    vddl    0  dc {vdd}
VDDA    vdda    0  dc {vdda}

* controller pins held after calibration
VT0     trim0   0  dc {b0*vdda}
VT1     trim1   0  dc {b1*vdda}
VT2     trim2   0  dc {b2*vdda}
VT3     trim3   0  dc {b3*vdda}
VT4     trim4   0  dc {b4*vdda}
VT5     trim5   0  dc {b5*vdda}
VSA     sel_a   0  dc 0
VSB     sel_b   0  dc 0
VEN     det_en  0  dc 0
VCK     cmp_clk 0  dc 0

* bond pad
CPAD    rfin    0  100f

XDUT    rfin outp outn vddl vdda 0 trim0 trim1 trim2 trim3 trim4 trim5
+       sel_a sel_b det_en cmp_clk cmp sahbal
* comparator output into one kit gate input
XLOADQ  cmpb cmp vdda 0 sg13g2_inv_1
