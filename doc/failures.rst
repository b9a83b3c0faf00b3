.. ==============================================================================
.. failures.rst    design failures met while building sahbal
.. ==============================================================================

sahbal design failures
======================

Each note gives what failed, its cause and the fix. Figures are from the schematic unless a note says
otherwise.

1 LNA core
----------

1.1 Noise figure of 6.4 dB at the hot corners
   The first sizing (M2 600 um, Cc 5 pF, L3 1.0 nH) gave 5.7 dB at tt and 6.4 dB at ff_hot and sf_hot,
   with ideal bias and servo. M2 made F - 1 of 1.6, of which induced gate noise was a quarter, and Cc
   passed only 85% of the input to its gate. Cc was raised to 10 pF, M2 narrowed to 450 um and L3 set
   for the lowest figure that keeps S11 within its row.

1.2 More current made the noise worse
   Raising the stack to 1.6 mA with M2 at 900 um raised M2's share to 1.9, because the wider M2 loaded
   the input with its gate capacitance. The current stayed near 1.2 mA at tt.

1.3 No room for the fixed OUTN shunt
   M2's output resistance (about 600 ohm) and L2's loss (650 ohm) already make the 21 units of G0 that the
   trim law needs. A fixed shunt R2f could only shrink the trim range, so it was left out.

1.4 M1 carried 22% less than its replica at ss_cold
   The RF decks' operating-point check stopped at ss_cold. At L = 0.13 um the channel-length modulation
   between the diode replica (0.52 V) and M1 (0.36 V) was too large. M1, the replica and M2 went to
   L = 0.15 um, which keeps the error within 20% at every corner.

1.5 S11 of -6.96 dB at ff_hot
   The input turned capacitive toward 4.5 GHz, where Re(Zin) fell to 26 ohm. L3 was lowered to 1.1 nH
   and Cdc raised to 8.4 pF, which gave -7.65 dB at ff_hot and 0.4 dB more noise at 3.4 GHz.

2 Trim array
------------

2.1 Open units leaked at 4 GHz
   With the switch at the VX end, each open unit still passed 32 uS through its resistor into the
   switch's capacitance, and OUTN's capacitance moved 70 fF over the codes. The switch went to the OUTN
   end, which left 5 uS per open unit and 35 fF of movement.

2.2 Binary weights broke at 4.5 GHz
   The switch gates couple OUTN's swing onto each bit line in proportion to the units on it, and a kit
   buffer is no ground at 4 GHz. Bit 4 weighed 16.9 units and bit 3 8.9, and the conductance fell by
   39 uS from code 15 to 16 at 4.5 GHz. A 216 fF cap_cmim on each bit line made every step 151 to 154 uS.
   The on-switches' gate capacitance now loads OUTN, so its capacitance moves 82 fF over the codes, and
   R1 was raised to 460 ohm to balance code 12 again.

2.3 The trim step fell 20% at ss_cold
   The step was 121 uS at ss_cold, 152 uS at tt and 173 uS at ff_hot (trim deck, 4 GHz), while rppd
   alone moves by 0.915 and 1.098. The switch's source sat at VX, so its gate had 0.72 V at ss_cold
   against a threshold raised by body effect, and Ron went from 0.86 kohm at tt to 2.0 kohm. A wider
   switch would have added its gate capacitance to OUTN. Each unit now has a 74.5 fF cap_cmim in
   series, which blocks DC, and the switch sits between the two parts of the resistor with its
   source on RB at 0 V, so it has the whole bit-line swing. At W = 1.5 um the step is 133.6, 146.5
   and 158.3 uS (ss_cold, tt, ff_hot), within 2.5% of rppd's own spread, and RA at 40% of the length
   makes an open and a closed unit load OUTN alike.

2.4 Equal bit-line caps broke the weights again
   With the new units and 216 fF on every bit line, bit 4 weighed 0.6% less per unit than bit 0, and
   the step from code 15 to 16 fell to 132 uS against 142 uS elsewhere at 4 GHz. Each line now has
   37.5 fF per unit on it (5 by 5 um for bit 0 up to 20 by 20 um for bit 4), and the steps at
   each corner and frequency lie within 1.5% of each other on the schematic.

2.5 Extraction added 90 to 160 fF to OUTN
   The first drawn array, with 216 fF plates and a 37.5 fF fixed cap from OUTN to VX, read 253 fF and
   249 uS at code 0 extracted, against 91 fF and 99 uS on its schematic (tt, 4 GHz). Every bottom
   plate's fringe added about 1.5 fF to its node a, TopMetal1 straps between separate plates added
   32 to 43 fF to vss, and the source strap ran over the drain, which coupled node b to node c past
   the open switch. The plates now run nearly the cell's width so that each row's top plates join
   into one strip, the drain goes straight up into RA and the sources join below the switch. The
   fixed cap was dropped, since the parasitics alone exceed what it was to add. The extracted array
   reads 147 fF at code 12 and 161 uS at code 0, against 57 fF and 102 uS on the schematic.
