.. ==============================================================================
.. design_review.rst    faults found in the plan and how they are covered
.. ==============================================================================

sahbal design review
====================

1 Findings
----------

The plan was checked against the specification in two rounds, by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, and the logic's sequences). Each finding
below names the failing case, its severity, the fix that the design carries and the run or test
that covers it. A finding whose covering part is not built yet says so and stands in the pending list.

.. list-table:: Findings of the plan review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Steps of at most 0.4 dB need G0 of 21 units or more, and the range about code 16 is then +4.9 and
       -2.9 dB, so a strong OUTN plus offset clips the search.
     - high
     - Typical corner balanced at code 12, reset code 12. In the circuit M2's output resistance and L2's
       loss already make G0, so OUTN has no fixed shunt resistor.
     - Block deck ``trim`` (all 32 codes at 3.4, 4.0 and 4.5 GHz, tt); the ``cal`` bench's imbalance
       before and after trim at every corner; the controller bench's clipped cases. The trim deck has not
       been run at the other corners.
   * - 2
     - The arithmetic mean of the two pass codes weakens OUTN by 0.13 to 0.48 dB.
     - high
     - The controller averages in the detector's own law (see case 6 below), from a 32-entry table.
       Replaced in the third round (row 12) by a geometric mean of the passes plus half a step.
     - Controller bench, every pair of pass codes against a reference mean.
   * - 3
     - A follower with its body on VSS gives under 2.6 mV/dB at 50 mV.
     - high
     - Each detector sees the whole swing through a PMOS follower with its body on its source.
     - Block deck ``detector``: slope at 45, 50 and 56 mV at every corner, 1.2 to 2.8 mV/dB, which misses
       the 2.5 mV/dB budget at 45 and 50 mV; 6 of the 20 offset seeds run, sigma 3.1 mV against 2 mV.
   * - 4
     - A trim switch at the VX end leaves the unit's inner node on OUTN through the resistor, so an open
       unit still passes current at 4 GHz.
     - medium
     - Simulated both ways: with the switch at the VX end an open unit passed 32 uS and OUTN's capacitance
       moved 70 fF over the codes. The switch was moved to the OUTN end, where an open unit passes 5 uS and
       the capacitance moves 35 fF over the whole range and 5 fF about code 12.
     - Block deck ``trim``. The 20 fF budget over the whole range is not met.
   * - 5
     - A DC path from RFIN to VDDL through L3 draws 15 mA from a grounded source.
     - high
     - 8.4 pF cap_cmim in series at RFIN.
     - Every RF deck stops unless RFIN sits at 0 V, VX at half the rail and VDDL draws within 20% of what
       the replica sets.
   * - 6
     - The comparator had no settling time and the swap steps the detector inputs.
     - medium
     - Comparator clock on the falling edge 60 ns after the code, one idle bit after the swap.
     - Controller bench (clock edge, idle bit); the ``cal`` transient.
   * - 7
     - Calibration can end before the servo settles at power-up.
     - medium
     - Reset must be held for 20 us after both rails reach 90%.
     - Bench ``startup`` (1 us and 100 us ramps, either rail first). The power-up run with the tone on
       (``make powerup``) is not built yet.
   * - 8
     - The -25 dBm tone is compressed, so its gain understates the small-signal gain.
     - medium
     - ``cal`` prints the AC gain at 4 GHz at the calibrated code beside the tone's gain.
     - Bench ``cal``.
   * - 9
     - dB shares of noise were summed, and 6 dB fails at 85 C.
     - high
     - M2 set by noise simulation rather than by n alone; Cc of 10 pF; the input coil set for the lowest
       figure that keeps S11 within its row.
     - ``cal`` prints F - 1 of L3, M1, M2 and the loads at 3.4 GHz and fails if the rppd or coil
       resistors are silent.
   * - 10
     - The CI time rested on an untimed calibration run.
     - low
     - The first tt run's step count and CPU time are recorded in the README.
     - ``cal`` prints ``tran_points`` and ``tran_cpu_s``.

2 Second round
--------------

The second round found four more cases. The table gives what became of each.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Outcome
     - Covered by
   * - 1
     - The noise figure was defined as the added noise alone, F - 1, so 6.8 dB would read 5.8 dB.
     - Fixed. The figure is 10 log (1 + excess), referred to a 290 K source.
     - Unit test: a matched 6 dB resistive pad at 290 K run in ngspice reads 6.02 dB.
   * - 2
     - Averaging in dB does not cancel an offset on a near square-law detector.
     - Fixed in the controller, which takes the code whose 1/(G0 + code)^2 lies nearest the mean of the
       two passes'. The model, which must use the simulated detector curve, is not built yet. Replaced
       in the third round (row 12): on the extracted core the passes straddle the balance in dB.
     - Controller bench; the model's yield row stays pending.
   * - 3
     - Balance was judged only at the compressed tone.
     - Fixed. ``imbalance_db`` is the larger magnitude of the tone's imbalance and the AC imbalance at
       4 GHz at the calibrated code.
     - Bench ``cal``.
   * - 4
     - A PMOS follower's output falls with amplitude, which would reverse the decision.
     - Fixed. Detector A drives the comparator's inn and detector B its inp, so cmp is 1 when detector A
       sees the larger amplitude.
     - Bench ``cal``, where the search converges only with the right sense.

3 Third round
-------------

The third round read the first transistor circuit device by device, with its benches and logs at every
corner, and ran it at crossings that no row covers. Each case below names the failing case, its severity,
the fix and the run that covers it.

.. list-table:: Cases of the third review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim unit's comment put its switch at the VX end while the netlist put it at the OUTN end.
     - low
     - Every comment in the trim array says what the netlist does. The unit is now a series cap, a
       resistor, the switch and a resistor to VSS.
     - Reading of ``circuits/trim_array.spice``; the drawn array's LVS match.
   * - 2
     - The servo OTA had a split tail with a degeneration resistor, six transistors.
     - low
     - Five transistors: one pb tail, PMOS pair, NMOS mirror, 8.5 pF at the output. Phase margin 58.9
       to 64.5 degrees over the corners and a slew rate of 0.21 to 0.47 V/us, against the plan's 0.2
       V/us. With 30 pF at the output the slew rate missed it except at ff_hot.
     - Benches ``loop`` and ``startup`` at every corner, ``ota`` block deck, fault ``ota_inputs_swapped``.
   * - 3
     - At ss_cold with VDDA at 1.32 V the small-signal decks had no operating point: the detector inputs
       had no DC path with both selects low, and the comparator's latch had more than one DC state.
     - high
     - Path A of the swap stays on while sel_b is low, the disabled detectors pull their outputs to VSS,
       and the latch is cleared while its clock is low.
     - An operating-point sweep over five processes, both temperatures and both ends of both rails
       (80 points); ``make crossings``.
   * - 4
     - NF of 5.79 dB at sf_hot left no room for extraction.
     - high
     - 1.46 mA stack at tt with M1 at 480 um and M2 at 270 um, L = 0.13 um; tanks re-centred on the
       extracted core. Worst NF 5.43 dB on the schematic, 5.61 dB extracted at code 12 (sf_hot). The
       stretch row's three attempts are recorded in the design failures (1.7 to 1.9).
     - Bench ``cal`` at every corner on the extracted core.
   * - 5
     - S11 of -7.33 dB at ff_hot without the MIM bottom plates and with 30 fF at M1's source.
     - high
     - Bottom plates and source routes in the schematic, then the drawn core extracted; the input match
       re-centred on it. Worst S11 -10.2 dB over the corners at code 12, extracted. L1 and L2 re-centred
       at the scale with the least worst-corner ripple: 1.66 to 1.99 dB over the corners at the
       calibrated code (2.06 dB at ss_cold at code 12), against the 2 dB aimed at.
     - Bench ``cal`` at every corner on the extracted core; ``typ`` runs of the coil scan.
   * - 6
     - The detector offset (3.1 mV sigma) against the trim range, and a trim step that fell 20% at
       ss_cold.
     - high
     - The trim step now holds within rppd's own spread (series cap, switch from ground). A 20-seed
       offset bench runs in minutes. The comparator has a second preamplifier stage with tails from pb
       (sigma 0.83 to 0.99 mV, from 2.0 to 3.6 mV), and the followers are larger with smaller swap
       switches (pair sigma 1.7 mV, from 2.1 mV). The sum is 2.0 to 2.1 mV sigma, and mean plus 3 sigma
       (3.0 to 4.4 dB) exceeds the trim range at ff_hot and sf_hot, which stays pending.
     - Block decks ``trim`` and ``offset`` at every corner; ``make mismatch``.
   * - 7
     - Five mismatch samples moved the stack current from 0.92 to 1.24 mA.
     - medium
     - The beta multiplier's mirror, reference and sink resized: irep sigma/mean 1.81% at tt and 2.09% at
       ss_cold over 20 seeds.
     - Block deck ``bias`` with 20 samples.
   * - 8
     - The two-tone figure rose 12 dB for 10 dB of tone, so it was no intercept.
     - medium
     - The bench finds the balance code, runs two levels 10 dB apart (-30 and -20 dBm) and a run with no
       input, and fails unless both products rise 2.7 to 3.3 dB per dB and stand 20 dB over the floor.
     - Bench ``iip3``, with unit tests of the slope and floor checks.
   * - 9
     - The detectors loaded each output with 28.2 fF while calibrating and 5.5 fF after done, and the
       tone balanced 0.07 to 0.21 dB away from the small-signal balance.
     - medium
     - The detector inputs stay on the outputs after done, so the load moves only with the follower's
       bias (30.8 against 32.5 fF at tt). The detectors' coupling caps sit ahead of the swap switches,
       which then pass the tone at 0 V DC: before, OUTP's 15 to 21 mV higher DC gave its switch the higher
       Ron in both swap states, and ss_cold calibrated 0.43 dB off.
     - Detector block deck; bench ``cal`` (tone and AC imbalance at the code reached), at sf_hot with
       tones of -25 and -35 dBm.
   * - 10
     - The bias cell's irep loop had no stability bench, and two block decks loaded irep with a replica
       that the core no longer had.
     - medium
     - Bench ``bias_loop`` breaks the loop at both amplifier gates, loaded by the signal path; the block
       decks include the circuits. Phase margin 80.7 to 85.0 degrees.
     - Row ``stability_bias`` at every corner; bench ``bias_step``.
   * - 11
     - Turning the detector path on and off kicked VX by 45 to 65 mV, and ``cal`` started from an
       operating point with the detectors off.
     - high
     - The detectors' current sources hang on a filtered, charge-balanced copy of pb; the cal deck solves
       its operating point in the reset state. The kick is 1.0 to 1.7 mV over the corners.
     - Bench ``kick``; ``cal`` fails when VX moves by more than 2 mV in the first pass or the measuring
       window.
   * - 12
     - Found by the recorded mismatch run: the final code lay below the balance in 13 of 14 samples, by
       up to 2.6 steps (sf_hot sample 1, 0.60 dB after trim), since each pass's search lands half a step
       low and the square-law mean lies below the balance once the passes are far apart.
     - high
     - The controller takes the code nearest to the geometric mean of 21.5 plus each pass's code, less
       21; a tie keeps the passes' own code.
     - Logic bench (every pair of pass codes against the reference mean); bench ``cal`` at every corner
       and its mismatch samples.
   * - 13
     - Found by ``make crossings`` and the mismatch run: M1 carried 20 to 21% less than 32 times its
       diode replica at ss with bcs passives, 0 C and VDDL of 0.72 V, and in ss_cold sample 5, where the
       operating-point check stopped the benches.
     - high
     - The replica's source has a 220 ohm rppd, which copies M1's source drop behind L3 and makes up for
       the replica's larger VSD. The ratio lies within 0.93 to 1.10 over the corners and crossings, and
       the irep loop's worst margin is 76.6 degrees.
     - ``make crossings`` (96 runs), ``make mismatch``, bench ``bias_loop`` at every corner.
   * - 14
     - Found by the model: the controller's table takes OUTN's own conductance as 21 steps, while the
       core and trim deck give 25 to 30 steps over the corners, so the mean of passes far apart lands off
       the law's own mean.
     - low
     - None. For the model's worst draws (passes 5 and 22 at sf_hot) the shift is a fifth of a step, and
       every draw stays within 0.31 dB after trim.
     - Bench ``model`` (row ``yield``, 500 draws at every corner), which prints the law's G0.
   * - 15
     - Found by the model: the detectors see the outputs against ground, not across the tanks, and VX
       carries 1.3 to 2.8% of OUTP's swing, so the balance that the passes find differs from the one
       that the imbalance row judges by 0.03 to 0.17 dB over codes 8 to 16.
     - low
     - None; it is under a step. The model searches on the balance against ground and judges the
       tank balance, as the circuit does.
     - Bench ``model``; bench ``cal`` at every corner.

4 Review of the built specification
-----------------------------------

The fourth round read the built specification, with every row met, as at a design review: the netlists,
the calibration, model, detector and offset benches, the controller, the layout script and the sign-off
configurations. Each case below names the failing case, its severity, the fix and the run that covers
it.

.. list-table:: Cases of the review of the built specification
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model took every node's voltage from the whole circuit's AC at code 12 and compared its gain
       with the same circuit's AC: a linear identity, 7e-6 dB at every corner, that no error in its
       physics could break.
     - high
     - The model is the balun's equations (input admittance, each branch's gm and tank, the trim's
       admittance per code, cancellation against balance, noise from each device and load), its
       parameters from block runs; the whole circuit's AC and ``.noise`` at the calibrated code are only
       the check ("sahbal design failures", sections 5.14 to 5.16).
     - Bench ``model`` at five corners on commit 4c25eb9 (``make model``): gain within 0.049 dB of the
       transistors at 3.4, 4.0 and 4.5 GHz, balance within 0.012 dB, noise figure within 0.056 dB, yield
       100%; row ``model_gain`` in CI; the unit test that takes M2's gm 20% low in the tt parameters and
       sees the check miss by 0.71 to 0.83 dB.
   * - S2
     - The detector, offset, comparator and model detector fixtures fed pb from a fixed 2 uA at every
       corner, while the bias cell's pb unit carries 1.33 uA at ss_cold and 2.34 uA at ff_hot.
     - medium
     - Every detector-path fixture includes the bias cell's core from ``circuits/bias.spice``. On that
       bias the pair settled to only 1.9 mV 55 ns after the swap; the swap pins now come from
       cross-coupled NOR gates, so one path opens before the other closes. ss_cold still kept 1.66 mV
       through the gate resistor's and the hold node's time constants, so the gate resistor is now
       8 kohm and the followers run at 1.6 uA ("sahbal design failures", sections 6.10 and 6.11).
     - Detector, kick, offset and comparator benches at five corners on commit 516c7c7 (datasheet,
       section 11.2): every settling residual 0.056 mV or less; bench ``model``.
   * - S3
     - The five-bit search ended a step below a balance that lay on a code (-0.21 to -0.25 dB at tt,
       ff_hot and sf_hot), and with the code held the imbalance moved about 0.3 dB between 0 and 85 C,
       so a part trimmed hot read up to 0.56 dB cold.
     - medium
     - A sixth, half-unit trim bit, and a step added to each pass's code before the mean ("sahbal
       design failures", sections 2.7 and 6.9). The datasheet states the span over which a trim holds
       and that a reset pulse calibrates again.
     - Row ``drift`` (the code found at one end of 0 to 85 C read at the other, at the four extreme
       corners) and row ``trim_residual`` (at most half a unit after trim at five corners), both in CI
       (fresh-clone CI run of commit d9f98d4: drift 0.245 to 0.348 dB, residual 0.04 to 0.38 units);
       ``make mismatch`` on commit d9f98d4: all 18 runs within 0.115 dB after trim (datasheet, section
       14).
   * - S4
     - The controller's clock ran at 25 MHz after done, about 59 uW of sequential and clock-tree power
       that the power row did not count.
     - low
     - The kit's clock gate ``sg13g2_lgcp_1`` stops the clock with DONE; bench ``cal`` adds the routed
       controller's power after done at the typical corner to its power figure ("sahbal design
       failures", section 4.5).
     - ``make flow-record`` (0.53 uW after done; slack 0.479 ns hold and 1.907 ns setup at the slow
       corner, 0.197 and 2.541 ns at the fast one); rows of the flow and the power row in CI.
   * - S5
     - With the operating system's own python3 first on PATH, ``.ci/run`` stopped at ``pip install
       pytest`` (an externally managed environment).
     - low
     - ``.ci/run`` installs pytest and numpy from Debian's packages where pip is refused ("sahbal design
       failures", section 5.17).
     - ``bash .ci/run`` in a fresh clone of commit d9f98d4 with /usr/bin first on PATH, an empty HOME and
       both Debian packages removed beforehand: pip refused, apt installed both, and every configuration
       ended in SIGNOFF PASS in 25 minutes. The same run on commit 5090f28 had found Debian's Icarus 12
       ahead of the image's ("sahbal design failures", section 5.18).
   * - S6
     - Reset rule failed for ramps over 100 us; no bench measured the stated 3.9 dB trim range;
       imbalance was not defined as across tanks.
     - low
     - Rule narrowed, range withdrawn, imbalance defined.
     - Datasheet sections 5, 6, 11.3, 18; README 1.1.
