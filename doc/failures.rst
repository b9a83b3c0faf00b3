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

3 Bias and servo
----------------

3.1 The irep sink lost current at 0.12 V
   A plain NMOS sink lost 12 to 20% at 0.12 V even at L = 8 um. A small amplifier now holds the
   reference drain at the irep node.

3.2 The bias current followed VDDA
   The unmatched NMOS pair of the beta multiplier moved irep by 9.5% for 10% of VDDA. Self-biased
   cascodes cut this to about 2%.

3.3 OTA slew at the slow corners
   A 4 uA tail into 20 pF slewed at 0.15 to 0.2 V/us at ss_cold. The tail went to 12 uA, the load mirror
   to 8u/8u, and Cf to 22.5 pF so that it is still 20 pF at the low capacitance corner.

4 Controller
------------

4.1 vlnggen and SystemVerilog sources
   ``ngspice vlnggen`` names its library after the first argument that ends in .v, and exits 0 when
   Verilator fails. The wrapper is linked in under a .v name and the make rule tests for the library.

4.2 A comment read as a pragma
   Verilator took a comment that began with its own name as a pragma and stopped. The comment was
   reworded.

5 Benches
---------

5.1 ngspice's S-parameter analysis needs two ports
   ``sp`` stopped with one port. A second port of 1 Mohm on OUTP, AC-coupled, is added in the deck.

5.2 The co-simulated controller does not act at DC
   d_cosim leaves its outputs low in the operating point, and an asynchronous reset that is low from
   time zero acts only at the first clock edge. The wrapper forces the reset values while rst_n is low,
   so code 12 and the detectors are on from the first time step. The operating point itself is still
   solved with the controller's pins low, and the 50 ns before release let the detectors and tanks
   settle.

6 Detector path
---------------

6.1 No operating point at ss_cold with VDDA at 1.32 V
   The small-signal decks stopped with NaN on every node at ss_cold with VDDA at 1.32 V. In an operating
   point sweep over the five processes, 0 and 85 C and both ends of both rails, with the controller's pins
   low and in the reset state, 5 of 80 points failed and 13 more were reached only by the transient
   operating point, with the comparator's latch left metastable at mid-rail. With both selects low the
   detector inputs da and db had no DC path at all, only the coupling capacitor and the off switches,
   whose leakage at ss and 0 C is far below gmin. A 1 Gohm resistor from da and db to ground alone made
   the failing point converge. The disabled detectors' outputs and current-source strings were likewise
   held by leakage alone, and the comparator's NAND latch kept two DC states while the clock was low.
   Path A of the swap now stays on whenever sel_b is low, so each detector input always hangs on an
   output. The enable switch moved to the drain end of the current source and a pull-down holds the
   output at ground when off. The latch is cleared while the clock is low, and the latch tail is reset
   with the other internal nodes. All 80 points now converge by gmin stepping, and the typ bench runs at
   ss_cold and ff_hot at all four rail pairs.

6.2 Turning the detectors on and off kicked VX by 45 to 65 mV
   At tt with no tone, turning the detector path on moved VX from 0.403 V to 0.338 V and turning it off
   sent it to 0.448 V, each settling over some 500 ns (sf_hot: 0.298 V and 0.406 V). The charge came
   through pb, not through the outputs. The detectors' current sources switched at their source end, so
   their 16 um2 of gate on pb gained or lost their channel charge, pb moved by 8 to 15 mV, and the bias
   cell passed that to irep and M1's gate, about 20 mS times 10 mV into VX. With the enable switch moved
   to the drain end the kick was still 37 mV, because the strings go from zero VDS (off) to saturation
   (on) and lose a third of their channel charge. The strings now hang on a local pbl behind 100 kohm and
   2 pF, and a PMOS of a third of their gate area, inverted only while en is high, takes back that third.
   Charge that is left reaches pb over 200 ns. With path A held on after done (6.1) the coupling
   capacitors and the swap switches no longer move either. The kick bench gives 0.24 to 0.64 mV at
   power-up and 1.04 to 1.68 mV at power-down over the five corners (1.33 mV at tt, 1.13 mV at sf_hot).

6.3 Offset of the pair and comparator at 3.1 mV sigma
   The offset bench gives a sigma of 3.07 mV at tt over 20 seeds (slope 1.65 mV/dB at 45 mV, so 1.86 dB
   and 5.8 dB at 3 sigma), of which the comparator makes 2.45 mV and the pair 1.67 mV. In the pair, ideal
   current sources in place of the strings leave 1.30 mV, so the strings give about 1.0 mV and the
   followers' threshold the rest. In the comparator, larger latch devices and larger load resistors
   changed little, while more preamplifier gain cut the offset, so the latch behind a gain of about 4
   sets most of it. Input pairs of 128 um (from 16 um) with longer latch devices gave 1.04 mV at tt
   (1.27, 2.20, 1.00 and 1.10 mV at tt, ff, fs and ss over 10 seeds), but their gate capacitance on the
   detector outputs left 1.85 mV of the 2.5 dB step 55 ns after it (0.2 mV allowed) and cut the slope
   at 45 mV to 1.25 mV/dB, so that sizing was not kept. Load resistors of 1.6 times the value gave 0.79
   mV at tt but failed at ff_hot, where the tail, whose gate is on ground, carries more current and
   the preamplifier's output common mode rises beyond what the latch accepts. Halving the follower
   current raised the slope at 45 mV from 1.65 to 1.79 mV/dB at tt. Not mended: the comparator needs a
   tail current that tracks its loads (a pb port) before its gain can rise.

6.4 Detector load changed by 23 fF at done
   Each output carried 28.2 fF with the detectors on and 5.5 fF after done at tt, so the balance trimmed
   during calibration moved after done. With path A held on after done (6.1) the only change left is the
   follower's gate, on or off, which the detector deck puts at 1.5 fF at tt (26.7 fF off, 28.2 fF on)
   and 0.9 fF at ss_cold (21.7 and 22.5 fF), and a conductance of 20 to 30 uS. A PMOS gate capacitor
   that inverts while the detectors are off took back only a third of it for each femtofarad it added
   in both states, and the ff and fs corners have no room for that under 30 fF, so it was not kept.

