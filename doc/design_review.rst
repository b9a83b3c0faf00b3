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
       two passes'. The model, which must use the simulated detector curve, is not built yet.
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
