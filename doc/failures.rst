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

1.6 S11 of -6.49 dB at ff_hot once the MIM bottom plates were counted
   The kit's cap_cmim model has no bottom plate. Metal5 over substrate adds about 51 fF under Cdc and
   56 fF under Cc, and M1's source routes about 40 fF; all three load src, since both capacitors are
   large enough to tie their plates together at 4 GHz. With these in the schematic in place of 30 fF,
   S11 at ff_hot rose to -6.49 dB at 4.5 GHz and NF at sf_hot to 5.65 dB. Lowering L3 to 0.98 nH and
   retuning the tanks gave -7.85 dB at ff_hot but 6.04 dB at sf_hot. The cure was less capacitance at
   the input for the same gm, as in 1.7.

1.7 Noise figure of 5.5 dB or less at the worst corner
   Cause: M2 carried 60% of F - 1, and at 1.15 mA with 450 um its gm was only that of M1 (n = 1.0, not
   1.2 to 1.5), while its gate capacitance narrowed the input match. Forty sizings were tried with the
   tanks, L3 and R1 retuned at tt for each (centre 3.95 to 4.15 GHz, S11 equal at both band edges,
   balance at code 12): more current alone (1.4 mA, same devices) left the worst NF at 6.03 dB; a wider M2
   made it worse (6.4 to 6.9 dB); a narrower M2 with more current made it better. The design now runs
   1.46 mA at tt (M1 480 um as 32 units of the 15 um replica) with M2 at 270 um and L = 0.13 um, and the
   tanks centred at 4.0 GHz. Schematic, code 12: worst NF 5.43 dB (sf_hot), worst S11 -9.5 dB, least
   gain 17.2 dB, gain ripple 1.7 dB, NF at tt 5.00 dB. This is the first of the attempts at the stretch
   noise figure row.

1.8 Noise figure of 5.92 dB at tt once the core was drawn
   With the drawn core extracted (and the trim array and decap), the typ bench at tt and code 12 gave a
   worst NF of 5.92 dB against 5.10 dB on the schematic, a least gain of 15.47 dB against 17.32 dB, and
   0.62 dB of AC imbalance against 0.14 dB. S11 improved from -8.16 to -10.38 dB. The schematic's
   estimates had put every wire load to VSS. The extraction finds 97.7 fF between SRC and OUTP, across
   M1, where the two nets run side by side (the interleaved source and drain columns inside the row, the
   source columns passing the drain bus, and the two buses), and 68.4 fF between OUTN and VSS inside M2,
   where the estimate was 20 fF.
   M2's share of F - 1 at 3.4 GHz rose from 1.41 to 1.96.
   With the coils and R1 as later centred, the first drawing gave 5.31 dB. Fix: each row got its two
   buses on opposite sides. M1's drains fall to the OUTP bus below the row, across the poly strap,
   with the gates contacted only under the source columns and taken to an IREP strip on Metal2. M2's
   drains rise to the OUTN bus above its row in the same way, and its sources fall onto the substrate tie
   with the VSS bus over it. SRC to OUTP fell from 97.7 to 48.5 fF (what is left lies between the
   interleaved columns inside the row), OUTN to VSS from 68.4 to 37.6 fF, and the core's wire
   capacitance from 476 to 432 fF. OUTP gained 24.1 fF to the n-well under its bus and 23.3 fF to IREP,
   both at RF ground, and G2 to OUTN rose from 3.1 to 10.9 fF where M2's drain columns pass its gate
   contacts. At tt and code 12, with the coils and R1 unchanged, the worst NF went from 5.31 to 5.09 dB,
   the least gain from 15.25 to 15.60 dB and the worst S11 from -10.24 to -12.18 dB.
   The first drawing's nets held src 241.0 fF (97.7 to outp, 82.7 to VSS), outp 116.2 fF, outn 71.5 fF
   (68.4 to VSS, 3.1 to g2) and g2 104.6 fF (71.7 to VSS). The two drawings compare as below (bench
   ``typ``, ``signoff sim --corner tt --samples 0``, core, trim array and decap extracted, the wires
   from the core's edge to the coils' pads estimated at 10 fF on each of SRC, OUTP and OUTN).

   ============================================ ============== ========================
   Figure                                       First drawing  Buses on opposite sides
   ============================================ ============== ========================
   Least differential gain, 3.4 to 4.5 GHz (dB) 15.25          15.60
   Differential gain at 4 GHz (dB)              17.78          17.86
   Worst noise figure (dB)                      5.31           5.09
   Worst S11 (dB)                               -10.24         -12.18
   AC imbalance at 4 GHz (dB)                   -0.02          -0.10
   M2's share of F - 1 at 3.4 GHz               1.56           1.43
   ============================================ ============== ========================

1.9 Noise figure at tt on the extracted core
   The stretch row asks 5 dB at tt on the extracted core. Three attempts were made, each at code 12 with
   the tanks, L3 and R1 re-centred at tt on the netlist of the attempt. First, the re-sizing of 1.7 with
   estimated parasitics: 5.00 dB on the schematic, 5.31 dB once the drawn core was extracted. Second, the
   core's rows reworked as in 1.8: 5.09 dB before the coils were re-centred. Third, the tanks centred at
   3.9 instead of 4.0 GHz, with L3 scanned: on the first drawing, L3 from 1.3 to 2.0 nH moved the noise
   figure at tt by less than 0.1 dB (5.26 to 5.35 dB) while S11 moved by 1.7 dB, and on the reworked
   core the re-centred design (L3 1.31 nH) gives 5.15 dB. Worst over the corners, extracted: 5.61 dB (sf_hot). M2 still gives 1.43
   of F - 1 = 2.27 at tt and 3.4 GHz. What is left would need a larger gm2 than the stack current gives
   at this input capacitance, since every wider M2 tried (1.7) cost more in the match than it gained.

1.10 Gain ripple of 2.62 dB at ss_cold
   The differential gain from the input pin fell from its peak near 3.85 GHz to its least at 4.5 GHz at
   every corner, 2.62 dB at ss_cold against the 2 dB aimed at (typ bench, code 12, core extracted). The
   ss_cold corner's larger capacitance pulls both tanks lowest. First, L1 and L2 went from 3.09 and 2.93
   nH to 2.98 and 2.83 nH (a scale of 0.965), which put the peak near 3.95 GHz at tt: 2.21 dB at ss_cold,
   1.55 to 1.86 dB at the other corners. Second, 2 kohm across each tank (a trial, not kept) gave 1.91 dB
   at ss_cold and 1.52 dB at tt for 0.7 dB less gain at 4 GHz and 0.03 to 0.05 dB more noise figure, and
   1.2 kohm gave 1.73 dB. A shunt on OUTN adds about 3.3 units to the G0 of the trim law, which cuts the
   trim range by about 0.3 dB on each side of the balance code while the detector offset already needs
   all of it, and moves the constant of the controller's mean, so no shunt was kept. Third, both coils
   were scaled from the first values by 0.94 to 0.965 at all five corners: the worst ripple is least at
   0.95 (L1 2.94 nH, L2 2.78 nH), with 2.06 (ss_cold), 1.95 (tt), 1.71 (ff_hot), 1.79 (sf_hot) and 2.04 dB
   (fs_cold), against 2.18 dB at ss_cold for 0.94 and 2.09 dB for 0.955. There the noise figure at tt is
   5.12 dB and S11 at most -10.2 dB (ff_hot). That scale was kept. What remains is the bandwidth of
   each tank, whose resistance sets the gain against the 150 fF mixer load, so the ripple at ss_cold and
   fs_cold stays above the aim by 0.06 and 0.04 dB at that code. At the codes that calibration reaches
   (13 at ss_cold, 12 at fs_cold) the fresh-clone CI run of commit 0aae8e7 gives 1.99 dB at both, and
   1.66 to 1.92 dB at the other corners, so the aim is met by 0.01 dB.

1.11 M1 ran 20% below its replica ratio at low headroom
   The operating-point check stopped the typ bench at ss process with bcs passives, 0 C and VDDL at 0.72
   V (1.39 against 1.76 mA), twice in the crossing run of commit a235c09, and the calibration of mismatch sample 5 at ss_cold (1.017 against 1.278
   mA). M1 carried less than 32 times the diode replica at every corner, from 0.808 of the budget at
   ss_cold to 0.908 at ff_hot, for two reasons of about equal weight. L3's 3.3 ohm puts M1's source 4.7
   mV below VDDL at tt, which with the body effect costs 6 to 8%. The replica's VSD, which is its VSG,
   also lies 0.02 V (ff_hot) to 0.24 V (ss, bcs) above M1's VSD of about VDDL/2, at about 0.55% per 10
   mV. A resistor from the replica's drain to irep was tried first. It lifted ss_bcs by 0.026 per kohm
   but ff_hot by 0.073 per kohm, where the replica's VSD fell to 0.18 V near triode, so its best value
   (4.7 kohm) left the corners at 0.90 to 1.09. The replica now has a 220 ohm rppd under its source,
   about twice 32 times L3's resistance, so that half copies M1's source drop and half makes up for the
   replica's larger VSD. xrdeg went from 30.8 to 34.4 um, so irep falls to 43 uA and VDDL still draws
   1.44 mA at tt. On the extracted core the ratio is 0.929 at ss_bcs, 0.943 at ss_cold, 1.009 to 1.021
   at tt, fs_cold and sf_hot, 1.070 at ff_hot and 1.097 at ff_wcs (typ bench), and ss_cold sample 5 reads
   0.924. That sample, which had stopped at the check on commit 8d354ec, calibrates to 0.044 dB in the
   mismatch run of commit 403cbce. The AC imbalance at tt moved from 0.007 to 0.002 dB, and the irep loop's worst phase margin
   fell from 79.6 to 76.6 degrees (ff_hot).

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

2.6 The extracted array moved the balance six to eight codes
   The drawn array holds 147 fF on OUTN at code 12 (tt, 4 GHz, extracted) against 89 fF for the first
   cut's schematic. With the extracted array and decap, the calibration transient (bench ``cal``, outside
   CI, lna_core still schematic) started 1.02 dB out of balance at code 12 and reached code 18 at tt, and
   started 1.38 dB out and reached code 20 at ss_cold, against codes 13 and 17 in the calibration run
   then recorded. Both still met every row, with 0.06 and 0.30 dB of imbalance after trim. Balance at
   code 12 needed R1 and L2 re-centred for the larger OUTN capacitance, which the later centring of the
   coils and R1 (1.9, 1.10) did: the fresh-clone CI run of commit b052ab0 starts 0.01 dB from balance at
   code 12 at tt.

2.7 A code found hot read 0.56 dB cold on the five-bit trim
   With the code held, the imbalance at 4 GHz moves by about 0.3 dB between 0 and 85 C, and colder
   makes OUTN the larger. The five-bit search kept each pass below its crossing, so the code found at
   85 C left OUTN up to a unit (about 0.2 dB) too large, and the cold reading added the two. The first
   runs of bench drift (extracted core and array, static search) read -0.49 to -0.56 dB at 0 C with
   the code found at 85 C. The six-bit trim, with its half-unit LSB and a step added to each pass,
   leaves 0.04 dB or less at the calibration temperature, and the same bench reads 0.25 to 0.33 dB at
   ss_cold, ff_hot, sf_hot and fs_cold.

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
   to 8u/8u, and Cf to 22.5 pF so that it is still 20 pF at the low capacitance corner. That OTA had
   six transistors and was replaced (3.4).

3.4 The servo OTA had six transistors
   The split tail with a degeneration resistor held gm near 17 uS at a 12 uA tail, but the amplifier
   must be a five-transistor OTA. Without degeneration the slew rate at a given loop bandwidth is
   2/(gm/Id) times the OTA's gm/Cf, and gm/Id cannot fall below about 13 at ss_cold, where the pair's
   source must stay under 0.9 V with the inputs at 0.36 V and VDDA at 1.08 V. The OTA now has one tail
   of three pb units (6 uA), a 4u/1u PMOS pair and a 4u/2u NMOS mirror, and Cf is 30 pF. The 8u/8u
   mirror of the first try loaded its own gate node and cost 4 degrees (61.7 against 65.9 at tt). A four-unit tail gave
   30 % more slew for 4 degrees less margin (60.2 degrees at fs_cold), so three units were kept. The
   servo's phase margin is 63.7 to 69.0 degrees over the corners and start-up takes at most 3.6 us,
   but the OTA block deck (Rb, Cc and M2's gate as load) slews at 0.10 V/us at ss_cold and 0.14 V/us at
   tt (0.10 to 0.22 V/us over the corners), against the plan's 0.2 V/us.
   Later the loop's phase margin was found to hold with a much smaller Cf, since the crossing stays
   well below the 3 MHz pole of Rb and Cc at M2's gate. With Cf at 15 pF the slew rate at ss_cold was
   0.15 V/us, at 10 pF 0.19 V/us, and at 8.5 pF it is 0.21 to 0.47 V/us over the corners, with a phase
   margin of 58.9 to 64.5 degrees and start-up within 9.71 us. Cf is now 8.5 pF.

3.5 The bias current followed mismatch
   Five mismatch samples moved the stack current from 0.92 to 1.24 mA, and 20 seeds gave an irep
   sigma of 8.87 % at tt (commit bcf8257, loaded by the stand-in replica of its own deck). The 1:1 NMOS mirror of the beta multiplier (5u/1u at gm/Id 15) made a 3.8 %
   ratio error, which the loop passed to the current 2.4 times over at K = 4 in moderate inversion.
   xref to xsink at gm/Id 22 added 3.1 % and the pb copy into the reference 1.6 %. The NMOS pair is now
   8u/8u in four fingers at gm/Id 9, K is 8, the degeneration resistor is 1 um wide, the reference
   takes four pb units, xref and xsink are 4 um long at gm/Id 11, and the error amplifier's pair and
   load are four times their former area. The irep sigma is 1.8 % over 20 seeds at tt, and the cell
   draws 25.7 uA from VDDA.

3.6 The irep loop read as unstable when broken at one gate
   Broken at the reference gate of the error amplifier alone, the irep loop showed 34 dB of gain at
   -180 degrees at DC. The positive path through xsink and the replica then stays closed inside the
   break with a gain above one, so that reading says nothing about the closed loop. The two paths meet
   only at the amplifier's differential input, so the bench opens both gates and injects in antiphase.
   It reads one crossing and 80.7 to 85.0 degrees over the corners. Broken at the irep gate alone, with
   the reference path closed, the positive path stays below -18.7 dB at every frequency at tt, so the
   replica's gm would have to fall about eightfold before it mattered. A 1 mV step at the amplifier
   settles without overshoot within 0.3 to 0.5 us at every corner.

4 Controller
------------

4.1 vlnggen and SystemVerilog sources
   ``ngspice vlnggen`` names its library after the first argument that ends in .v, and exits 0 when
   Verilator fails. The wrapper is linked in under a .v name and the make rule tests for the library.

4.2 A comment read as a pragma
   Verilator took a comment that began with its own name as a pragma and stopped. The comment was
   reworded.

4.3 The controller synthesised to 885 cells
   The first flow run gave 885 cells, not the hundred or so that the sequencer alone needs, because the
   code mean unrolls into 31 comparisons against a 14-bit product. Detailed routing then took 163 s of a
   232 s run. Mapping for area (``ABC_AREA``) brought the routed controller to 754 cells and the whole
   flow bench to about 2 minutes.

4.4 OpenSTA's default activity gave 1.9 mW for the controller
   Spread through the same product, OpenSTA's default switching activity gave 1.9 mW at the typical
   Liberty corner whatever input activity was set, about twenty times what a simulated calibration
   gives. Power is now read with the activity of a zero-delay simulation of the routed netlist over one
   calibration, and the flow bench fails if any pin is left without it.

4.5 The controller kept its clock after done
   The FINISHED state was still clocked at 25 MHz. The flow's power report on the five-bit controller
   (commit 13e0aef) gave 88.1 uW at the typical Liberty corner over one calibration, about 59 uW of it
   sequential and clock-tree power that went on after done, and the power row counted the transistor
   rails alone. The flip-flops now take their clock through the kit's latch-based clock gate
   ``sg13g2_lgcp_1``, whose enable falls with DONE. ``make flow-record`` on the six-bit controller
   (commit 15b7146) gives 0.53 uW after done at the typical corner, which bench ``cal`` adds to its
   power figure, and the gated clock meets hold and setup at the slow and fast Liberty corners.

5 Benches
---------

5.1 ngspice's S-parameter analysis needs two ports
   ``sp`` stopped with one port. A second port of 1 Mohm on OUTP, AC-coupled, is added in the deck.

5.2 The co-simulated controller does not act at DC
   d_cosim leaves its outputs low in the operating point, and an asynchronous reset that is low from
   time zero acts only at the first clock edge. The wrapper forces the reset values while rst_n is low,
   so code 12 and the detectors are on from the first time step. The operating point was still solved
   with the controller's pins low, so the detectors turned on 0.3 ns into the run and VX moved by 75 mV
   during the first pass (tt, 1.46 mA core), and an ``.ic`` on the pins did nothing against the bridges.
   The cal deck now drives each pin through a logic output's 50 ohm, and the ``.ic`` holds the pins at
   the reset state while the operating point is solved. VX then stays within 1 mV of its settled value
   from the first time step, and ``cal`` fails when it moves by more than 2 mV in the first pass or in the
   measuring window.

5.3 The calibration transient ran out of time on the extracted blocks
   With the decap, trim array and LNA core extracted, the first fresh-clone CI run stopped when all eight
   calibration transients of its first wave reached the bench's 40-minute time-out. Each time point cost
   about five times as much as on the schematic (first 250 ns at tt: 610 s against 135 s), mostly for the
   extracted trim array's 1,300 elements. The cal deck now uses KLU, which halved it (312 s); the noise
   deck keeps the default solver, which KLU breaks. The bench's time-out is 60 minutes. CI still needs two
   waves of calibration runs on eight cores, far over its 30-minute aim, which stays pending.

5.4 The extracted netlists gave every finger its own device
   Magic writes each finger of a multi-finger transistor as a device of its own: 153 MOS devices for the
   LNA core (M1's 96 fingers, M2's 54 and the replica's 3) and 277 elements for the trim array, 112 of
   them dummies with all terminals on one net. Every one was a PSP instance evaluated at every time
   point. ``make pex`` now passes Magic's netlist through ``tools/reduce_pex.py``, which merges fingers
   with the same four nets and size into one device with ``m`` set to their count, drops elements whose
   terminals are all one net and sums parallel wire capacitors. The kit's mismatch scales with
   1/sqrt(m w l), so the merged device carries the same statistics. The LNA core falls to 3 devices and
   the trim array's 64 switch fingers to 32 devices; the 1,329 wire capacitors stay. The ``typ`` bench at
   tt gives the same figures to five digits, and the tt calibration transient took 697 s against 1,412 s.

5.5 A singular-matrix warning stopped the ss_cold calibration
   At ss_cold KLU reports a singular first matrix in the operating point (check node M2's gate, then
   VX) and solves it by dynamic gmin stepping; the transient then ran to the end. ``cal`` read the
   warning as an error, so the fresh-clone CI run had no ss_cold figures. The bench now passes a
   singular-matrix warning only where ngspice's next lines say that gmin stepping completed; any other
   singular matrix, a failed gmin stepping or a time step too small still fails the run.

5.6 The two-tone bench ran out of time
   ``iip3`` runs three 230 ns transients with a 5 ps maximum step. In the fresh-clone CI run it had not
   finished after the bench's 30 minutes; here it took 1,077 s beside two calibration runs. It now uses
   KLU like the cal deck (it runs no ``.noise``): 350 s, with every figure the same to four digits (tt,
   IIP3 7.13 dBm, slopes 3.05 and 3.01, products 55 dB above the floor). A 100 ns window after 30 ns was
   tried and refused: the products then rose 1.0 to 2.1 dB per dB, since M2's gate bias (10 pF behind its
   resistor) is still settling at 30 ns.

5.7 A looser tolerance halves the calibration transient and moves its figures
   With ``reltol=1e-3`` in place of 1e-4 the tt calibration transient took 115,000 points and 301 s
   against 242,000 points and 659 s, at the same code, but the tone gain fell by 0.24 dB (17.97 against
   18.21 dB) and the tone imbalance moved by 0.05 dB. The imbalance row is read to hundredths of a dB,
   so the tolerance stays at 1e-4 and CI's time stays over its aim.

5.8 A breakpoint source to bound the step made four times the points
   The power-up run needs a 10 ps step only from the tone's start, but ngspice keeps one maximum step
   for a whole transient. A pulse source with an edge every 10 ps was tried in a small deck (50 ohm, 1
   pF, 2 nH and 100 ohm, 4 GHz tone, ngspice 45). ngspice cuts the step after every breakpoint to a
   tenth of the gap to the next one, so the 50 ns after the start took 21,689 points (median step 1.8
   ps) where a 10 ps maximum step takes 4,950. With a zero pulse width the source made no edges at all,
   since a zero width reads as its default, and with 1 fs it made 64,350 points. A digital oscillator
   (``d_osc`` at 50 GHz) bounds nothing and left steps of 22.5 ps. The power-up run is now two decks.
   ``powerup_ramp.sp`` ramps the rails with steps of up to 50 ns and stops 200 ns before release, and
   ``powerup.sp`` starts from every node's voltage at that point, held by ``.ic`` through its operating
   point, with the tone and a 10 ps maximum step from time 0.

5.9 KLU aborted the hand-over on an .ic at a node held by a source alone
   The first hand-over put an ``.ic`` on every node of the ramp run. ngspice warned that KLU cannot
   create a new matrix element for an ``.ic`` and aborted the transient (``doAnalyses: out of memory``).
   The done pin is driven by its B source and nothing else, so its node has no diagonal entry. Nodes
   set by the stimulus (rails, sources, bridge outputs and done) now get no ``.ic``.

5.10 The stepped tone's gain moved with level at a 10 ps step
   In the level records the transient's gain drifted by up to 0.13 dB at tt between -45 and -25 dBm
   (reltol 1e-6), in opposite directions below and above the tanks' peak, and at reltol 1e-4 the 4 GHz
   gain sat 0.2 dB below the AC's. The cubic fit then gave an IIP3 anywhere from -12 to +15 dBm, of
   either sign. The truncation control picks the step from the tone's amplitude. The records deck now
   holds the step to 1 ps, and its gain agrees with the AC to 0.001 to 0.005 dB and stays flat within
   0.003 dB up to -25 dBm.

5.11 P1dB at 4.5 GHz lay beyond -5 dBm
   At tt and ss_cold the gain was down only 0.90 and 0.84 dB at -5 dBm, the top of the first sweep. The
   sweep now ends with a 0 dBm step.

5.12 A phasor that drops the end of its window
   ``measure.phasor`` integrates up to the last sample inside the window, which moved a 5 ns gain by
   0.016 dB at 10 ps steps. The records bench uses its own phasor, interpolated at the window's edges.
   ``measure.phasor`` is unchanged: over the cal bench's 20 ns windows it errs by about 0.004 dB at most,
   and less in the two-tone bench.

5.13 The first records run stopped at its operating-point check
   Its ``.save`` left out ``i(vddl)``, which the check reads. The missing vectors were added.

5.14 The model's gain check could not fail
   The first model took every node's voltage from the whole circuit's AC at code 12 and moved OUTN by
   the trim's admittance through its transimpedance, then compared its gain with the same circuit's AC.
   For a linear network that is an identity: it agreed to 7e-6 dB at every corner whatever its physics.
   The model is now the balun's own equations with parameters from block runs (device operating points,
   coils, capacitors, R1 and Rb, the trim and detector load decks), and the whole circuit's AC and
   ``.noise`` at its code are only the check. With M2's gm taken 20% low in the tt parameters, the check
   misses by 0.72 to 0.82 dB.

5.15 M1's gate held at AC ground put the model's gain 0.8 dB high
   The first equations grounded M1's gate. In a trial against the AC of a tt calibration run (code 11,
   core extracted) the gain was 0.55, 0.82 and 0.64 dB high at 3.4, 4.0 and 4.5 GHz, OUTP 0.8 dB high,
   OUTN 0.7 dB low and the balance 1.2 to 1.7 dB off. The 4 pF on the gate is 10 ohm at 4 GHz, and M1's
   Cgs with its overlap (0.30 pF), its Cgd overlap and the wiring from OUTP (0.19 pF) move the gate with
   the source, so part of vgs is lost and OUTP damps itself through gm. The model now folds the gate
   node into M1 as a capacitive divider against the 4 pF and the wiring, and the gain came within
   0.14 dB.

5.16 R1 from the resistor model's r_ac was 35 ohm short
   With R1 taken as ``r_ac`` of the r3_cmc model (462.6 ohm at tt) the model's OUTP sat 0.24 dB low and
   its balance 0.25 dB off at 4 GHz. ``r_ac`` leaves out the rppd's two contact resistances (17.5 ohm
   each at 2 um), which ``r_dc`` holds; a small AC deck of R1 alone gives 497.6 ohm, equal to
   ``r_dc``. With ``r_dc`` for R1 and Rb the model lies within 0.04 dB in gain, 0.012 dB in balance and
   0.06 dB in noise figure of the transistors at every corner.

5.17 CI stopped at pip under the image's own Python
   With /usr/bin first on PATH and an empty HOME, ``python3`` is the operating system's own, which
   refuses ``pip install`` (an externally managed environment), so ``.ci/run`` stopped before any
   test. It now installs pytest and numpy as the Debian packages python3-pytest and python3-numpy
   where pip is refused.

5.18 With /usr/bin first on PATH the flow's activity run never saw done
   The first fresh-clone run of ``.ci/run`` that way (commit 5090f28) installed pytest and numpy from
   Debian and then failed rows ``logic_bench``, ``route`` and both slack rows: /usr/bin holds Debian's
   Icarus Verilog 12, which does not take the controller bench's ``break`` and drives none of the
   delayed nets of the kit cells' timing checks, so every flip-flop of the routed controller stayed
   unclocked and the activity run stopped with no done within 200 cycles. The same netlist and bench
   reach done in 1170 ns under the image's Icarus 13. ``.ci/run`` now puts the directory of the image's
   EDA tools (where signoff lives) ahead of the rest of PATH and fails unless Icarus is 13 or later;
   python3 stays the operating system's own.

5.19 The offset bench stopped at every corner once its fixture took the bias core
   The first offset run with the detector fixture on the bias cell (commit 606e2bc) stopped at all five
   corners with ``unknown subckt ... bias_core`` in its slope deck: the bench's cell list in
   ``signoff/sahbal.toml`` named the detector path's cells but not ``bias``, so the netlist that signoff
   wrote for it had no bias core. The list now names ``bias``.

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

6.5 The swap switches passed OUTP's and OUTN's DC, and ss_cold calibrated 0.43 dB off
   On the extracted core at ss_cold both passes reached code 15 and left a tone imbalance of 0.43 dB
   (AC 0.42 dB), against -0.24 dB untrimmed at code 12 and about 0.22 dB a code. The swap's NMOS
   switches sat on the LNA outputs, so they passed each output's DC to the detectors' coupling caps:
   OUTP is VX plus L1's drop and OUTN VX less L2's, 15.3 mV apart at ss_cold and 20.7 mV at tt. With
   1.08 V on the gates and 0.37 V on the channels, the switch on OUTP's side had the higher Ron in both
   swap states, so the path from OUTP to a detector gate lost 0.47 dB more than OUTN's at ss_cold (0.14
   dB at tt; AC at 4 GHz, code 13, both states), which the swap cannot cancel. The coupling caps now sit
   ahead of the switches, in the swap block, and the switches work at the detector gates' 0 V with the
   full VDDA on their gates: the path difference is 0.037 dB at ss_cold and 0.030 dB at tt, and the path
   loses 1.1 to 1.2 dB in place of 2.4 to 2.8 dB. The ss_cold calibration then reaches code 12 in both
   passes with -0.26 dB of tone imbalance. The balance lies near code 13.2, so each pass's last
   decision, at code 13, faced about 0.04 dB, the size of the detectors' settling residue after the step
   down from code 14 (settle deck: 0.06 mV at tt, at 1.7 mV/dB); both passes kept code 12, one step of
   0.22 dB below. This residue is not removed yet. The detector load rose to 30.8 fF off and 32.5 fF on
   (tt). The switches' junctions now swing about 0 V, and at -20 dBm a tone the two-tone products rose
   3.5 dB per dB (tt), so ``iip3`` runs at -40 and -30 dBm, where they rise 3.03 dB per dB. The 3.5 dB
   per dB is from ``signoff sim signoff/sahbal.toml iip3 --corner tt --samples 0`` on commit ed173ed,
   with levels of -30 and -20 dBm.

6.6 Calibration ends below the balance on mismatch samples
   In the recorded mismatch run (``make mismatch`` on commit f8521be, three corners, five samples each,
   core extracted, 2,502 s) the final code lay
   below the balance in 13 of 14 samples, and sf_hot sample 1 ended at 0.60 dB from 0.09 dB untrimmed,
   with passes of 3 and 24 and a final code of 9 where the balance is near 11.6. Two causes add up. Each
   pass's search keeps the highest code still below the balance, so a pass lands half a step low on
   average, and at ss_cold, where the balance lies near 13.2, both nominal passes kept 12. And the mean
   of the two passes in the square-law table 1/(21 + code)² lies below the balance once the passes are
   far apart: for passes 3 and 24 it gives 9, the arithmetic mean 13.5. Over the samples the pass codes
   fit a mean in dB better, the geometric mean of 21.5 + code (half a step added to each pass): it gives
   12 for passes 3 and 24, 6 and 19, 4 and 22 and 8 and 16, and 13 for the ss_cold passes 7 and 19 and 10
   and 15, each within half a step of the balance read from the untrimmed imbalance at about 0.22 dB a
   step. The pass offset
   behaves as a gain difference between the detectors more than as a fixed voltage, which the square law
   assumed. The controller now takes the code nearest to that geometric mean less 21, keeping the lower
   code on a tie, so that two passes that agree keep their own code (the nearest in dB, tried first,
   turned passes of 12 and 12 into 13 and left tt nominal at 0.24 dB). It needs no table: the product
   (43 + 2 first)(43 + 2 second) is compared with the squares (43 + 2 code)². The logic bench's
   reference mean follows, and the RTL matches it for all 1,024 pairs of pass codes.

6.7 Comparator offset at 2 to 3.5 mV sigma
   The single preamplifier stage had a gain near 4.4, too little to hide the latch: at ff_hot the
   latch's 1u/0.3u NMOS cross pair alone gave 0.73 mV, and the comparator's sigma was 2.45 mV at tt and
   3.55 mV at ff_hot. The first stage's gain could not rise, because its Miller and gate capacitance load
   the detector outputs, and at ss_cold each femtofarad there slows the detector's settling by about 5%.
   A second PMOS stage (8u/0.7u, 150 kohm) now follows the unchanged input pair, and both tails are pb
   units, so the gain is about 25 at tt and 16 at ff_hot and holds its common mode over corners. The
   latch tail was made weak (1u/0.3u), so the input pair integrates longer before regeneration, and the
   NMOS cross pair grew to 2u/0.5u. The decision for 1 mV takes 2.6 ns at ss_cold (1.5 ns before), and a
   0.5u/1u tail, which took 5 ns, was not kept. Over 20 seeds the comparator's sigma is 0.83 to 0.99 mV at
   the five corners (offset bench), of which the input pair's threshold mismatch makes about 0.78 mV.
   With the tails straight on pb, the common-mode step at the comparator inputs when the detectors turn
   off kicked VX by 2.2 mV at tt (1.0 mV before), and the calibration's measuring window saw 2.6 to 2.8
   mV against the 2 mV allowed. The tails now hang on a local copy of pb behind 400 kohm and 1 pF: 1.0 mV.

6.8 Detector pair offset of 2.1 mV, set by the followers
   The offset bench gave a pair sigma of 2.1 mV at every corner (1.81 mV over 200 seeds at tt in an
   operating-point deck of the pair alone), and nearly all of it was the followers' threshold mismatch:
   the kit's 2.2 mV um per PMOS gives 1.85 mV between two 10u/0.3u devices, while the current-source
   strings gave only 0.35 mV. A larger follower costs gate capacitance on the LNA outputs, about 0.85 fF
   per micrometre of width at L = 0.3 um, and a longer one raises the load change at done as L squared.
   The 4 um swap switches carried 6.8 fF of each output's load for 0.3% of the tone at the gate, so they
   are now 2 um and the follower is 16u/0.3u. The coupling caps are 600 fF, the follower runs at 0.8 uA
   from two strings of four 1.6u/1u units, and the gate resistor is 24 kohm of rhigh in place of 9.8 kohm
   of rppd, whose real load had cost 5% of the slope. Strings of 20 um2 kicked VX by 1.9 mV at ff_hot
   when the detectors turned off, so they stayed at 12.8 um2 (0.98 mV). The pair's sigma is now 1.67 to
   1.73 mV over the corners (1.46 mV over 200 seeds at tt), and the slope at 45 mV rose at every corner.
   The load on each output rose by at most 1.3 fF, its change at done fell to 1.0 to 1.43 fF, and the real
   load rose by 35 to 70 uS, which costs 0.04 to 0.06 dB of gain. The swap's charge injection now fades
   over 15 ns, which leaves 1.75 mV at 55 ns in the detector deck but 0.004 mV at the first decision, 140
   ns after the swap. A 20u follower gave 1.31 mV with a slope of 1.51 mV/dB and 2.3 fF more load, and a
   26u one 1.15 mV with 2.5 to 6 fF more. Not mended: 1.2 mV needs about 8 um2 of follower, some 17 fF
   more on each output. With the comparator's second stage (6.7), the pair-plus-comparator sigma over
   the five corners fell from 3.35 to 4.56 mV on the circuit of commit f8521be to 2.0 to 2.1 mV on that
   of commit 403cbce. In the mismatch run of commit 403cbce the pass codes lay 7 and 16 apart at worst,
   against 3 and 24 on commit 8d354ec.

6.9 Final code a step low where the balance lies on a code
   In the fresh-clone CI run of commit 0aae8e7 the nominal tt, ff_hot and sf_hot calibrations ended at
   code 11 with 0.21 to 0.25 dB after trim, where the untrimmed imbalance at code 12 was within 0.03 dB
   of zero. Each pass keeps the highest code still below its crossing, so with the balance a hair above
   12 both passes kept 11 about half the time, and passes that agree keep their own code. The 0.5 dB row
   holds, and the mismatch samples show the same step (tt samples 2 and 4). Not mended: a mean that adds
   a full step to passes that agree would put the code a step high whenever the balance lies just below a
   code, so the fix belongs in the search (a last decision at the half step), which the controller does
   not make yet. Mended by the six-bit trim: the half-unit LSB halves the step near the balance, and
   each pass adds one step to its code before the mean (section 2.7 and the datasheet's sequence).

6.10 The pair took 1.9 mV 55 ns after the swap to settle
   With the detector fixtures on the bias core, the detector deck (tt) settled to 0.10 mV 55 ns after a
   2.5 dB step up or down but only to 1.90 mV 55 ns after the swap, with the same 2.5 dB between the
   inputs. A deck that printed the follower gates every 20 ns showed them 3.9 mV apart, in opposite
   directions, 13 ns after the swap, fading with the gate resistor's 15 ns. sa came from an OR gate of
   sel_a and the inverse of sel_b and sb from a buffer, so at the swap sa fell one gate later than sb
   rose, and for those picoseconds both switch pairs were closed: xp and xn, which carry antiphase
   tones, shared their charge at whatever phase the tone had. Halving the gate resistor (0.71 mV),
   doubling the followers' current (1.07 mV) or both (0.15 mV, with 9.5% less slope) only shortened the
   fade. sa and sb now come from two cross-coupled NOR gates, so one path opens before the other closes,
   and the same deck settles to 0.04 mV 55 ns after the swap with the slope unchanged.

6.11 On the bias cell's own current the pair took 1.66 mV 55 ns after the swap at ss_cold
   With the detector fixtures on the bias core and the swap pins from NOR gates, the detector deck
   (circuits of commit 9f402ed) settled 55 ns after the swap to 0.037 (tt), 1.66 (ss_cold), 0.31
   (ff_hot), 0.27 (sf_hot) and 1.13 mV (fs_cold), and 55 ns after a 2.5 dB step down to 0.208 mV at
   ss_cold, against 0.2 mV. A copy of the ss_cold deck that saved the follower gates showed each gate
   2.5 to 3 mV off its DC just after the swap, in opposite directions, fading with the gate resistor's
   time constant (24 kohm of rhigh is about 32 kohm at ss_cold, 20 ns with the coupling cap), while the
   follower's 0.53 uA at ss_cold recharged the hold node's 0.3 pF over about 17 ns. Trials at ss_cold
   (residual after the swap, after a step down, slope at 45 mV, load change at done): 12 kohm, 0.88,
   0.23 mV; 12 kohm and strings of three units, 0.41, 0.07 mV; 12 kohm and a 50 fF hold cap, 0.42,
   0.07 mV; 12 kohm, strings of three and 50 fF, 0.195, 0.012 mV, 1.82 mV/dB; the same with 1 um
   switches, 0.124 mV but 1.52 mV/dB; 12 kohm and strings of two, 0.194 mV; 8 kohm, strings of three
   and 50 fF, 0.112 mV, 1.77 mV/dB; 12 kohm, strings of two and 50 fF, 0.123 mV, 1.72 mV/dB. The gate
   resistor is now 8 kohm and the followers run at twice the current from strings of two units, with
   the 100 fF hold cap kept: 0.056 mV after the swap and 0.011 mV after a step down at ss_cold, with
   the slope at 45 mV 12% lower (1.85 against 2.11 mV/dB) and the load change at done 0.9 fF larger
   (1.72 against 0.82 fF). The compensating device on pbl is a third of the strings' new area. Over the
   five corners (detector, kick and offset benches on commit 516c7c7) every settling residual is 0.056 mV
   or less, the slope at 45 mV fell most at the hot corners (1.22 at ff_hot against 1.49, 1.25 at
   sf_hot against 1.50), the load change at done is 1.7 to 2.5 fF, the kick on VX at turn-off fell from
   0.8 to 1.2 mV to 0.3 to 0.5 mV, and the pair-plus-comparator sigma fell from 1.77 to 1.24 to 1.31 mV.

7 Model
-------

7.1 A one-port trim law missed the swept balance by 1.1 dB
   The first model took OUTN alone as a Norton source into its node, with the trim array across OUTN
   and VX. Against the AC at every code it was right within 0.13 dB at 4 GHz but 1.1 dB off at 3.4 and
   4.5 GHz. Two things were wrong. The array shunts OUTN to ground (its units end on vss, and its vx pin
   carries nothing), and OUTP moves with the code too, by 0.5 dB over the range at 4 GHz, because the
   tanks share VX. A second model solved both branch currents from unit currents into OUTP and OUTN; its
   balance then matched, but its gain per volt at RFIN was 0.3 dB off at code 0, because RFIN itself moves
   with the code through M1, and two currents cannot stand for a source that drives the input. The model
   now keeps every node's voltage per volt of the source's EMF at the reset code and each node's
   transimpedance from OUTN, and moves the code by the trim's extra current at OUTN, which is exact for a
   linear network. It meets the AC at every code and frequency within 0.0001 dB in balance and in gain
   (tt).

7.2 The tone's balance moved 0.15 dB between two short windows
   VX carries 1.3 to 2.8% of OUTP's swing at the tone, and it rings after the tone starts, so a phasor
   over 10 ns moved the balance against ground by up to 0.15 dB from one window to the next. Across the
   tanks (OUTP and OUTN against VX, as the cal bench takes it) it moved by 0.002 dB. The model reads
   the tone over 20 to 40 ns and requires the two halves of that window to agree within 0.05 dB, both
   against ground and across the tanks.

7.3 The model bench spent minutes on operating points and idle transients
   In the first model run each AC of the whole circuit solved its operating point again by gmin
   stepping, about 4 s each, so the sweep over 32 codes took about 3 minutes, and each of the 20
   comparator seeds bisected over 16 transients of 40 ns, 15 to 20 s a seed. With KLU in the model's own decks (none
   runs ``.noise``) the 33 ACs of the sweep took 26 s in place of about 3 minutes. The comparator's
   bisection now clocks 10 ns after the operating point, not 20, and reads the decision at 19 ns, and it
   stops after 14 steps, whose bracket of 4.9 uV is still below the 10 uV that the offset bench asks
   for. With the shorter transient one seed gave the same offset (0.0421 mV, 16 steps) in half the
   time.

7.4 The model stopped at ss_cold on the bias cell's own current
   With the detector fixtures on the bias core, the model's detector curve at ss_cold moved 0.10 mV
   between 10 and 30 ns before the end of its last 100 ns level, over the 0.1 mV that the bench allows,
   since the followers ran at 0.53 uA there; each level now lasts 200 ns, after which the same deck moved
   by under 0.01 mV. The comparator's offset deck then stopped one bisection step of seed 8 at 6 fs with a
   time step too small on the branch of the ideal source on the preamplifier's gate; 1 ohm behind each
   input source removed it and left that seed's offset at -0.837 mV, as in the run with the failed step.

7.5 A 10 ps step moved the tone's balance at the detectors by 0.2 dB
   At tt on commit 516c7c7 the model stopped because the tone's balance at the detectors moved by
   -0.081 dB between the two halves of its 20 ns window. Read in 4 ns windows it wandered between +0.14
   and +0.34 dB, with VX's 4 GHz amplitude between 1.3 and 3.9 mV, and did so through an 80 ns run, so
   it was no settling. With a 4 ps or 2 ps step the same deck gives a steady +0.05 dB at the detectors
   and -0.016 to -0.018 dB across the tanks, against +0.11 and +0.02 dB at 10 ps. The tone deck now runs
   at 2 ps.
