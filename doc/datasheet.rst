.. ==============================================================================
.. datasheet.rst    sahbal datasheet
.. ==============================================================================

======================================================================
sahbal: self-calibrating balun LNA for 3.4 to 4.5 GHz, IHP SG13G2
======================================================================

1 Description
=============

sahbal is a single-ended to differential low-noise amplifier for the 3.4 to 4.5 GHz band of an
impulse-radio UWB receiver, in IHP SG13G2. A PMOS common-gate device (M1) matches the 50 ohm input and
drives OUTP. An AC-coupled NMOS common-source device (M2) senses the same input, cancels M1's noise and
drives OUTN in antiphase. Both carry one DC current from the 0.8 V LNA rail and meet at the shared node
VX, which a 15 pF capacitor holds at signal ground and an OTA servo holds at half the rail. M2's noise
cancellation holds while the outputs balance, so at power-up a controller compares the two outputs with a
pair of envelope detectors and a StrongARM comparator, searches a 5-bit trim on OUTN's load twice with
the detector inputs swapped between the passes, and keeps the mean of the two codes. The detectors then
turn off.

The analog macro (``sahbal``) and its calibration controller (``sahbal_cal``, SystemVerilog) are
delivered together. The LNA core, the trim array and the decoupling capacitor are drawn; the other
blocks are schematics. The coils (Q of 10) lie outside the drawn core.

2 Block diagram
===============

The diagram below shows the signal path and the calibration loop.

::

   VDDL                                                     VDDA: bias, servo, detectors, comparator, logic
    |
   L3 1.31 nH           R1 || L1 2.94 nH
    |                  +------------------+
   RFIN - Cdc -+- src - M1 (PMOS CG) - OUTP -+         bias (constant gm) --> replica --> M1 gate
               |                          VX --- decap 15 pF; OTA (VX against VDDL/2) --> Rb --> M2 gate
               Cc                             |
               |                          L2 2.78 nH || trim array (5 bit, OUTN to ground)
               +--- M2 (NMOS CS) ------- OUTN -+
   OUTP, OUTN: 150 fF mixer load each --> swap --> envdet A, envdet B --> StrongARM --> sahbal_cal

3 Pins
======

The macro's pins are listed below. The controller's pins of the same names connect to them; its own
clock, reset and done pins are given after.

============ ======== ========= ======== ===================================================
Pin          Type     Direction Domain   Voltage and function
============ ======== ========= ======== ===================================================
RFIN         RF       in        VDDL     AC-coupled inside, 0 V DC; 50 ohm input, 100 fF pad
OUTP, OUTN   RF       out       VDDL     VDDL/2 DC; differential output into 150 fF each
VDDL         supply   in                 0.72 to 0.88 V, LNA rail
VDDA         supply   in                 1.08 to 1.32 V, bias, servo, detectors, logic
VSS          ground   in                 0 V
TRIM0..4     digital  in        VDDA     trim code, a larger code loads OUTN more
SEL_A, SEL_B digital  in        VDDA     detector swap; SEL_B high swaps, both low after done
DET_EN       digital  in        VDDA     detector and comparator bias
CMP_CLK      digital  in        VDDA     comparator clock
CMP          digital  out       VDDA     comparator decision, high when detector A sees more
============ ======== ========= ======== ===================================================

============ ======== ========= ======== ===================================================
Pin          Type     Direction Domain   Function (controller only)
============ ======== ========= ======== ===================================================
CLK          digital  in        VDDA     25 MHz clock
RST_N        digital  in        VDDA     asynchronous reset, active low
DONE         digital  out       VDDA     calibration finished
============ ======== ========= ======== ===================================================

4 Operating conditions
======================

The default conditions of every figure are those of the typical corner below, with a 50 ohm source, a
100 fF pad, 150 fF on each output and a 25 MHz clock with 1 ns edges. Calibration needs a -25 dBm
4 GHz tone from the source. Each figure in section 6 holds at the five corners unless its row says
otherwise.

======== ======= ========= ========= ====== ==================
Corner   Process VDDL (V)  VDDA (V)  T (C)  Passives
======== ======= ========= ========= ====== ==================
tt       tt      0.80      1.20      27     typical
ss_cold  ss      0.72      1.08      0      worst case
ff_hot   ff      0.88      1.32      85     best case
sf_hot   sf      0.72      1.08      85     typical
fs_cold  fs      0.88      1.32      0      typical
======== ======= ========= ========= ====== ==================

5 Start-up and calibration
==========================

RST_N must stay low until 20 us after both rails have reached 90%. The bias and the shared node settle
within 9.8 us of the later rail at every corner and ramp (section 6). While RST_N is low the controller
holds code 12, the detectors on and SEL_A high. After release the sequence below runs on the 25 MHz
clock; each trial code is set on a rising edge, the comparator is clocked on the next falling edge and
its decision is read on the rising edge after that.

============================== =========== ===========================================
Step                           Cycles      Action
============================== =========== ===========================================
Reset synchroniser             2           RST_N passes two flip-flops
Start                          1           first trial code 16
Pass 1                         10          5 bits, OUTP on detector A
Swap                           2           SEL_A low, SEL_B high, one idle bit
Pass 2                         10          5 bits, OUTN on detector A, sense inverted
Mean and finish                1           final code set, detectors off, DONE high
Total                          26          1.04 us
============================== =========== ===========================================

The two passes land on either side of the balance by the detectors' and comparator's offset, and the
mean cancels it. The final code c is the one whose 21 + c lies nearest the geometric mean of 21.5 plus
each pass's code, a tie going to the lower code, because OUTN follows 1/(G0 + code) and the detectors
are close to square law. It is held until the next reset.

Calibration after a real power-up was run at tt, ss_cold and ff_hot with both rails ramped from 0 V in
1 us and in 100 us, each rail first, reset released 20 us after both rails reached 90% and the tone on
from 200 ns before release (``make powerup``'s benches, commit ff79278). All twelve runs ended on the
settled calibration's code (11, 13 and 11) after 26 cycles, with VX within 0.03 mV of its settled value
at release.

6 Characteristics
=================

The table below gives every row of the specification with its limit, the worst value over the five
corners, the corner where it falls, the margin to the limit and where the figure comes from. Transistor
rows come from the fresh-clone CI run named under the table, with the LNA core, the trim array and the
decoupling capacitor simulated from their extracted netlists and every other block from its schematic;
the controller is co-simulated in the calibration transient. Gain, noise and S11 are taken at the code
that calibration reaches at each corner.

.. characteristics: generated by tools/datasheet_table.py from signoff's spec/table.md

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - Corner
     - Margin
     - Unit
     - Source
     - Status
   * - Differential gain of the 4 GHz tone after calibration (transient, controller co-simulated)
     - tt only
     - at least 12
     - 18.453
     - tt
     - 6.45
     - dB
     - extracted core
     - met
   * - Differential gain of the 4 GHz tone after calibration (transient, controller co-simulated)
     - five corners
     - at least 12
     - 17.768
     - ss_cold
     - 5.77
     - dB
     - extracted core
     - met
   * - Differential voltage gain from the input pin, least over 3.4 to 4.5 GHz, at the calibrated code
     - five corners
     - at least 12
     - 15.886
     - ss_cold
     - 3.89
     - dB
     - extracted core
     - met
   * - Noise figure from .noise on the differential output, worst over 3.4 to 4.5 GHz, at the calibrated code
     - five corners
     - at most 6
     - 5.5899
     - ff_hot
     - 0.41
     - dB
     - extracted core
     - met
   * - Input reflection S11, worst over 3.4 to 4.5 GHz, at the calibrated code
     - five corners
     - at most -7
     - -10.041
     - ff_hot
     - 3.04
     - dB
     - extracted core
     - met
   * - Output amplitude imbalance at 4 GHz after trim, magnitude (transient, controller co-simulated)
     - five corners
     - at most 0.5
     - 0.24916
     - ff_hot
     - 0.251
     - dB
     - extracted core
     - met
   * - Output amplitude imbalance at 4 GHz after trim
     - 5 mismatch samples at tt
     - at most 0.5
     - 0.23835
     - tt sample 2
     - 0.262
     - dB
     - extracted core
     - met
   * - Clock cycles of 25 MHz from reset release to calibration done
     - five corners
     - at most 40
     - 26
     - tt
     - 14
     - cycles
     - extracted core
     - met
   * - Total power on both rails after calibration
     - tt only
     - at most 2.4
     - 1.1993
     - tt
     - 1.2
     - mW
     - extracted core
     - met
   * - Model: share of 500 mismatch draws within 0.6 dB imbalance after trim
     - five corners
     - at least 99
     - 100
     - tt
     - 1
     - %
     - model
     - met
   * - Model against transistors: magnitude of the difference in differential gain at 4 GHz
     - five corners
     - at most 0.5
     - 7.229e-06
     - ff_hot
     - 0.5
     - dB
     - model and extracted core
     - met
   * - Phase margin of the shared-node servo loop
     - five corners
     - at least 45
     - 60.558
     - fs_cold
     - 15.6
     - deg
     - extracted core
     - met
   * - Phase margin of the bias cell's irep regulation loop, loaded by the replica and M1's gate
     - five corners
     - at least 45
     - 76.633
     - ff_hot
     - 31.6
     - deg
     - extracted core
     - met
   * - Rails at 90% to bias current and shared node settled
     - five corners
     - at most 20
     - 9.764
     - fs_cold
     - 10.2
     - us
     - extracted core
     - met
   * - Output amplitude imbalance at 4 GHz before trim, signed
     - tt only, stretch
     - no limit
     - -0.010943
     - tt
     - 
     - dB
     - extracted core
     - measured, stretch
   * - Input third-order intercept
     - tt only, stretch
     - at least -14
     - 8.085
     - tt
     - 22.1
     - dBm
     - extracted core
     - met, stretch
   * - Noise figure, worst over the band
     - tt only, stretch
     - at most 5
     - 5.1265
     - tt
     - -0.127
     - dB
     - extracted core
     - missed, stretch
   * - Failed checks of the self-checking controller bench
     - five corners
     - at most 0
     - 0
     - tt
     - 0
     - 
     - RTL, Icarus
     - met
   * - Controller outputs unknown after reset, Icarus
     - five corners
     - at most 0
     - 0
     - tt
     - 0
     - 
     - RTL, Icarus
     - met
   * - Routing violations after the OpenROAD flow
     - five corners
     - at most 0
     - 0
     - tt
     - 0
     - 
     - routed controller
     - met
   * - Worst setup or hold slack at the slow Liberty corner, 5% derate
     - five corners
     - at least 0
     - 0.474
     - tt
     - 0.474
     - ns
     - routed controller
     - met
   * - Worst setup or hold slack at the fast Liberty corner, 5% derate
     - five corners
     - at least 0
     - 0.198
     - tt
     - 0.198
     - ns
     - routed controller
     - met

.. end of characteristics

The power row counts both rails of the macro with the tone on after calibration. The controller's
cells add 88.1 uW from VDDA at the typical Liberty corner during calibration (section 8), which the
transistor run cannot give.

Run: ``bash .ci/run`` in a fresh clone of commit b052ab0 (31 minutes on eight cores), whose
``signoff run signoff/sahbal.toml`` ended in SIGNOFF PASS. The model rows come from the model bench of
the same run at each corner.

The untrimmed imbalance at code 12 before reset release is reported, with no limit: -0.279 to +0.001 dB over
the five corners. The stretch rows (IIP3 and noise figure at tt) gate nothing; the noise figure stretch
is missed by 0.13 dB (section 11).


7 Model records
===============

The records below take longer than CI allows. They come from the level records bench (``make
model-records``, section 1.9 of the README) with the code held where calibration put it, a single tone
stepped from -45 to 0 dBm with the step held to 1 ps, and an odd cubic fitted over -45 to -30 dBm for
the IIP3. At 3.4 GHz the cubic expands, so its intercept there only bounds the third-order term.

=========== ====== ===================== ====================== ========================
Corner      Tone   IIP3, cubic (dBm)     P1dB, source (dBm)     P1dB at the pin (dBm)
=========== ====== ===================== ====================== ========================
tt          3.4    +11.4 (expands)       -5.2                   -7.6
tt          4.0    +9.8                  -9.4                   -11.2
tt          4.5    +8.3                  -7.3                   -9.0
ss_cold     3.4    +14.7 (expands)       -6.5                   -8.1
ss_cold     4.0    +7.4                  -9.7                   -11.9
ss_cold     4.5    +8.3                  -7.2
ff_hot      3.4    +17.7 (expands)       -4.8                   -7.3
ff_hot      4.0    +8.8                  -9.2                   -10.5
ff_hot      4.5    +7.7                  -7.6
=========== ====== ===================== ====================== ========================

The two-tone bench gives an IIP3 of +8.1 dBm at tt (section 6), 1.7 dB below the cubic's at 4 GHz. The
imbalance at 4 GHz with the calibrated code held moves by at most 0.055 dB between -45 and -20 dBm
(tt -0.230 to -0.281 dB, ss_cold -0.034 to -0.089 dB, ff_hot -0.240 to -0.275 dB). sf_hot and fs_cold
were not recorded. The model's yield over 500 mismatch draws is 100% at every corner, the worst draw
0.30 dB after trim (``make model``, commit 7296808, Figure 5).

9 Curves
========

The curves below are drawn by ``tools/plots.py`` (``make plots``). Figures 1 to 4 come from the run named
in section 6, Figure 5 from ``make model`` on commit 7296808.

.. figure:: gain.png
   :width: 100%

   Figure 1. Differential voltage gain from the input pin at the calibrated code, five corners.

.. figure:: nf.png
   :width: 100%

   Figure 2. Noise figure on the differential output at the calibrated code, five corners.

.. figure:: s11.png
   :width: 100%

   Figure 3. Input reflection at the calibrated code, five corners.

.. figure:: calibration.png
   :width: 100%

   Figure 4. Calibration at tt: the trim code and the tone's imbalance over 5 ns windows against time.

.. figure:: imbalance_draws.png
   :width: 100%

   Figure 5. Imbalance before and after trim over the model's 500 mismatch draws, five corners.

10 Layout
=========

The LNA core, the trim array and the decoupling capacitor are drawn from the kit's PCells. Each is clean
of the kit's DRC rules (antenna rules not run) and matches its schematic in LVS, and the benches
simulate its extracted netlist with wire capacitance; wire resistance and the coils are not extracted.
Figure 6 shows the three cells.

.. figure:: layout.png
   :width: 100%

   Figure 6. Drawn blocks, left to right: decap (111.2 by 110.7 um), trim_array (149.0 by 107.6 um) and
   lna_core (125.6 by 166.2 um), from ``make plot`` (KLayout, kit layer colours).

The coils (L1 2.94 nH, L2 2.78 nH, L3 1.31 nH, Q of 10), the bias, OTA, reference, detectors,
comparator, swap switches and the top-level wiring are not drawn; the top level's routes to the coils
are estimated wire loads.

11 Not met and not checked
==========================

Every binding row of section 6 is met. The points below are missed or were not checked.

- The noise figure stretch row (at most 5 dB at tt) is missed: 5.13 dB at the calibrated code. Three
  resizings of the core are recorded in the design failures (sections 1.7 to 1.9); M2 still gives 1.48
  of F - 1 = 2.26 at 3.4 GHz. It gates nothing.
- The detector path misses three of the plan's own budgets, which are no rows of the specification:
  the offset at 45 mV (mean plus 3 sigma of 4.4 dB at ff_hot against the trim range of 3.9 dB), the
  slope at 45 mV (1.50 to 2.07 mV/dB against 2.5) and the load's step at done (1.0 to 1.5 fF against
  1 fF). At the calibration tone's own amplitude (64 to 71 mV at OUTP) the slope is 3.2 to 4.2 mV/dB,
  and the model keeps every one of its 500 draws within 0.6 dB at every corner.
- Where the balance lies a few hundredths of a dB above a code, both passes keep the code below and
  the final code stays a step low, 0.21 to 0.25 dB after trim (tt, ff_hot, sf_hot). The imbalance row
  holds; a last decision at the half step would remove it and is not in the controller.
- Noise is from .noise at the calibrated code with the detectors off. ngspice has no periodic noise
  analysis, so the comparator's noise during calibration is neither simulated nor in the model.
- The model takes the detector pair's offset at DC; the swap switches' mismatch at 4 GHz, which differs
  between the passes, is not in it.
- Only the LNA core, the trim array and the decoupling capacitor are drawn. Antenna rules, wire
  resistance and the coils are not extracted, and the top level's routes to the coils are estimated.
- The controller's LVS was not run, because the flow's own LVS step fails as installed. Its power after
  DONE, with only the clock toggling, was not simulated.
- No phase-balance trim is built; the specification leaves it for later.
