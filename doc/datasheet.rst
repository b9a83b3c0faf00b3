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
pair of envelope detectors and a StrongARM comparator, searches a six-bit trim on OUTN's load twice with
the detector inputs swapped between the passes, and keeps the mean of the two codes. The trim is a
five-bit binary array with a half-unit fine bit beside it. The detectors then turn off and the
controller's clock stops.

The analog macro (``sahbal``) and its calibration controller (``sahbal_cal``, SystemVerilog) are
delivered together. The LNA core, the trim array and the decoupling capacitor are drawn, and the other
blocks are schematics. The coils (Q of 10) lie outside the drawn core. OUTN has no fixed shunt resistor,
because M2's output resistance and L2's loss already make the G0 of the trim law.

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
               |                          L2 2.78 nH || trim array (5 bit, TRIM1..TRIM5, OUTN to ground)
               +--- M2 (NMOS CS) ------- OUTN -+       || trim_fine (half unit, TRIM0, OUTN to ground)
   OUTP, OUTN: 150 fF mixer load each --> swap --> envdet A, envdet B --> StrongARM --> sahbal_cal
   sahbal_cal: six-bit search in two passes, detector inputs swapped between them; clock gated after DONE

3 Pins
======

The macro's pins are listed below. The controller's pins of the same names connect to them, and its own
clock, reset and done pins are given after.

============ ======== ========= ======== ===================================================
Pin          Type     Direction Domain   Voltage and function
============ ======== ========= ======== ===================================================
RFIN         RF       in        VDDL     AC-coupled inside, 0 V DC; 50 ohm input, 100 fF pad
OUTP, OUTN   RF       out       VDDL     VDDL/2 DC; differential output into 150 fF each
VDDL         supply   in                 0.72 to 0.88 V, LNA rail
VDDA         supply   in                 1.08 to 1.32 V, bias, servo, detectors, logic
VSS          ground   in                 0 V
TRIM0..5     digital  in        VDDA     trim code in half units, TRIM0 the half-unit bit;
                                         a larger code loads OUTN more
SEL_A, SEL_B digital  in        VDDA     detector swap; SEL_B high swaps, both low after done
DET_EN       digital  in        VDDA     detector and comparator bias
CMP_CLK      digital  in        VDDA     comparator clock
CMP          digital  out       VDDA     comparator decision, high when detector A sees more
============ ======== ========= ======== ===================================================

============ ======== ========= ======== ===================================================
Pin          Type     Direction Domain   Function (controller only)
============ ======== ========= ======== ===================================================
CLK          digital  in        VDDA     25 MHz clock, stopped inside after DONE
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

With rail ramps of up to 100 us, RST_N must stay low until 20 us after both rails have reached 90%: for
the 1 us and 100 us ramps of section 10, the bias and the shared node settle within 9.8 us of the later
rail at 90%, at every corner. VX is held at half of VDDL, so with a slower ramp it follows VDDL until
the ramp ends, and 20 us after 90% can come before that end (a 1 ms ramp with VDDL last reaches its
final value 100 us after 90%). With a slower ramp RST_N must therefore stay low until 20 us after both
rails have reached their final values; in the runs of section 10 the bias and the shared node settle
within 3.3 us of the later rail's final value, and no slower ramp was run (section 9). While RST_N is
low the controller holds code 24 (TRIM4 and TRIM3 high), the detectors on and SEL_A high. After release
the sequence below runs on the 25 MHz clock. Each trial code is set on a rising edge, the comparator is
clocked on the next falling edge and its decision is read on the rising edge after that.

============================== =========== ===========================================
Step                           Cycles      Action
============================== =========== ===========================================
Reset synchroniser             2           RST_N passes two flip-flops
Start                          1           first trial code 32
Pass 1                         12          6 bits, OUTP on detector A
Swap                           2           SEL_A low, SEL_B high, one idle bit
Pass 2                         12          6 bits, OUTN on detector A, sense inverted
Mean and finish                1           final code set, detectors off, DONE high
Total                          30          1.2 us
============================== =========== ===========================================

The two passes land on either side of the balance by the detectors' and comparator's offset, and the
mean cancels it. The controller takes OUTN to follow 1/(42 + code) in half units, and the detectors are
close to square law, so the mean is geometric. Each pass keeps the code below its crossing, half a step
low on average, and the detectors, which compare the outputs against ground with their own load on, put
the crossing a further half step or so below the balance across the tanks. One step is therefore added
to each pass: the final code c is the one whose 42 + c lies nearest the geometric mean of 43 plus each
pass's code. No tie can occur. The code is held until the next reset, and the controller's clock is
gated off once DONE is set.

The sequence and mean above are those of the RTL, and of every transistor run in sections 6, 8, 11.2,
11.3, 14 and 15 and of the drift figures below. The power-up runs (section 9), the crossings (section 13)
and the level records (section 16) were made before the half-unit bit was added, with the five-bit array
alone, a reset code of 12 (codes 0 to 31) and a calibration of 26 cycles; their codes are given in that
count.

A trim holds over the temperature range of 0 to 85 C, checked at its two ends. Bench ``drift`` finds the code at one end of
the range by the controller's search on the small-signal amplitudes, without offset, with the corner's
process, rails and passives, holds it, and reads the imbalance at 4 GHz at the other end, both ways: at
ss_cold, ff_hot, sf_hot and fs_cold the worse of the two readings is 0.245 to 0.348 dB (row ``drift``,
at most 0.5 dB, in the CI run of section 6; README section 1.2). Colder makes OUTN relatively larger, by
about 0.3 dB from 85 to 0 C at a held code, and the six-bit search leaves at most half a unit at the
calibration temperature, so the two together stay inside the 0.5 dB of the imbalance row. Calibrate
again with a reset pulse (RST_N low, then high; the controller's registers and DONE clear at once and
the clock gate opens) whenever the part has left the operating conditions of section 4 or its rails have
been off; each calibration takes 30 cycles, 1.2 us, with the 4 GHz tone on.

Calibration after a real power-up was run at tt, ss_cold and ff_hot with both rails ramped from 0 V in
1 us and in 100 us, each rail first, reset released 20 us after both rails reached 90% and the tone on
from 200 ns before release (``make powerup``'s benches, commit ff79278, five-bit trim). All twelve runs
ended on the settled calibration's code (11, 13 and 11) after 26 cycles, with VX within 0.03 mV of its
settled value at release (section 9).

6 Characteristics
=================

The table below gives every row of the specification with its limit, the worst value over the five
corners, the corner where it falls, the margin to the limit and where the figure comes from. Transistor
rows come from the fresh-clone CI run named under the table, with the LNA core, the trim array and the
decoupling capacitor simulated from their extracted netlists and every other block from its schematic.
The controller is co-simulated in the calibration transient. Gain, noise and S11 are taken at the code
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
     - 18.254
     - tt
     - 6.25
     - dB
     - extracted core
     - met
   * - Differential gain of the 4 GHz tone after calibration (transient, controller co-simulated)
     - five corners
     - at least 12
     - 17.643
     - ss_cold
     - 5.64
     - dB
     - extracted core
     - met
   * - Differential voltage gain from the input pin, least over 3.4 to 4.5 GHz, at the calibrated code
     - five corners
     - at least 12
     - 15.819
     - ss_cold
     - 3.82
     - dB
     - extracted core
     - met
   * - Noise figure from .noise on the differential output, worst over 3.4 to 4.5 GHz, at the calibrated code
     - five corners
     - at most 6
     - 5.596
     - sf_hot
     - 0.404
     - dB
     - extracted core
     - met
   * - Input reflection S11, worst over 3.4 to 4.5 GHz, at the calibrated code
     - five corners
     - at most -7
     - -10.268
     - ff_hot
     - 3.27
     - dB
     - extracted core
     - met
   * - Output amplitude imbalance at 4 GHz after trim, magnitude (transient, controller co-simulated)
     - five corners
     - at most 0.5
     - 0.084606
     - ss_cold
     - 0.415
     - dB
     - extracted core
     - met
   * - Output amplitude imbalance at 4 GHz after trim
     - 5 mismatch samples at tt
     - at most 0.5
     - 0.093098
     - tt sample 2
     - 0.407
     - dB
     - extracted core
     - met
   * - Clock cycles of 25 MHz from reset release to calibration done
     - five corners
     - at most 40
     - 30
     - tt
     - 10
     - cycles
     - extracted core
     - met
   * - Total power on both rails after calibration
     - tt only
     - at most 2.4
     - 1.1989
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
     - 0.048798
     - ss_cold
     - 0.451
     - dB
     - model and extracted core
     - met
   * - Phase margin of the shared-node servo loop
     - five corners
     - at least 45
     - 60.557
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
     - 9.791
     - fs_cold
     - 10.2
     - us
     - extracted core
     - met
   * - Output amplitude imbalance at 4 GHz before trim, signed
     - tt only, stretch
     - no limit
     - -0.010656
     - tt
     - 
     - dB
     - extracted core
     - measured, stretch
   * - Input third-order intercept
     - tt only, stretch
     - at least -14
     - 8.791
     - tt
     - 22.8
     - dBm
     - extracted core
     - met, stretch
   * - Noise figure, worst over the band
     - tt only, stretch
     - at most 5
     - 5.1338
     - tt
     - -0.134
     - dB
     - extracted core
     - missed, stretch
   * - Failed checks of the self-checking controller bench
     - one run
     - at most 0
     - 0
     - tt
     - 0
     - 
     - RTL, Icarus
     - met
   * - Controller outputs unknown after reset, Icarus
     - one run
     - at most 0
     - 0
     - tt
     - 0
     - 
     - RTL, Icarus
     - met
   * - Routing violations after the OpenROAD flow
     - one run
     - at most 0
     - 0
     - tt
     - 0
     - 
     - routed controller
     - met
   * - Worst setup or hold slack at the slow Liberty corner, 5% derate
     - one run
     - at least 0
     - 0.479
     - tt
     - 0.479
     - ns
     - routed controller
     - met
   * - Worst setup or hold slack at the fast Liberty corner, 5% derate
     - one run
     - at least 0
     - 0.197
     - tt
     - 0.197
     - ns
     - routed controller
     - met
   * - Imbalance after trim over the trim array's unit step at the code reached, without mismatch
     - five corners
     - at most 0.5
     - 0.37768
     - ss_cold
     - 0.122
     - units
     - extracted core
     - met
   * - Imbalance at 4 GHz, magnitude, with the code found at 0 C read at 85 C and the code found at 85 C read at 0 C
     - ss_cold, ff_hot, sf_hot and fs_cold, 0 and 85 C
     - at most 0.5
     - 0.34754
     - ss_cold
     - 0.152
     - dB
     - extracted core
     - met

.. end of characteristics

The power row counts both rails of the macro with the tone on after calibration, plus the routed
controller's power after done at the typical Liberty corner, 0.53 uW with its clock gated (``make
flow-record``, commit 15b7146, section 17), which bench ``cal`` reads from ``flow/power_after_done.txt``.
The controller runs in d_cosim, so its logic power during the 1.2 us of calibration, 111 uW from VDDA by
the flow's report, is not in that row.

Run: ``bash .ci/run`` in a fresh clone of commit d9f98d4 with /usr/bin first on PATH, an empty HOME
and Debian's python3-pytest and python3-numpy removed beforehand, so that pip was refused and ``.ci/run``
installed both from Debian (25 minutes on eight cores). Every configuration ended in SIGNOFF PASS. The
model rows come from the model bench of the same run at each corner.

Every imbalance in this datasheet is the balance across the tanks at 4 GHz, (V(OUTP) - V(VX)) /
(V(OUTN) - V(VX)), as benches ``cal`` and ``drift`` and the model take it, not the ratio of the
outputs against ground at the pins. The untrimmed imbalance at code 24 before reset release is
reported, with no limit: -0.273 to -0.0001 dB over the five corners. The stretch rows (IIP3 and noise
figure at tt) gate nothing. The noise figure stretch row is missed by 0.13 dB (section 18).

7 Curves
========

The curves below are drawn by ``tools/plots.py`` (``make plots``). Figures 1 to 4 come from the run named
in section 6, Figure 5 from ``make model`` on commit 4c25eb9.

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

8 Calibration at each corner
============================

The calibration transients of the run in section 6 (bench ``cal``, core extracted, six-bit trim)
calibrate every corner and every mismatch sample in 30 cycles, and the tone's imbalance after trim lies
within 0.012 dB of the AC result at the code reached. Without mismatch both passes agree at every
corner, on code 23 (26 at ss_cold), and with the step added to each the final code is 24 (27 at
ss_cold). The residual after trim, the larger of the tone's and the AC imbalance over the array's unit
step at the code reached, is 0.04 to 0.38 units (row ``trim_residual``, at most 0.5), the largest at
ss_cold with 0.085 dB. The five mismatch samples at tt end within 0.093 dB, from passes as far apart as
19 and 29. README section 1.1 gives every figure of each run.

The calibration was also run at sf_hot with the tone at -35 dBm in place of -25 dBm
(``SAHBAL_TONE_DBM=-35 signoff sim signoff/sahbal.toml cal --corner sf_hot --samples 0``, commit
ed173ed, core extracted, five-bit trim). It again reaches code 12 in both passes, with a tone imbalance of 0.056 dB
against the AC's 0.028 dB. At -25 dBm the two are 0.022 and 0.028 dB. Before the repair of the detector
load the tone and AC figures differed by 0.07 to 0.21 dB, always with OUTP the larger.

The AC at the calibrated code of the same runs gives the gain ripple below, the greatest less the least
differential gain from the input pin over 3.4 to 4.5 GHz. The peak lies at 3.95 to 4.05 GHz. The 2 dB
aimed at is met at every corner, by 0.04 dB at fs_cold and 0.07 dB at ss_cold. At the five-bit reset
code 12 the typ bench gave 2.06 dB at ss_cold and 2.04 dB at fs_cold ("sahbal design failures",
section 1.10).

=========== ============ =========== ==========
Run         Code reached Ripple (dB) Peak (GHz)
=========== ============ =========== ==========
tt          24           1.86        4.00
ss_cold     27           1.93        3.95
ff_hot      24           1.61        4.05
sf_hot      24           1.70        4.00
fs_cold     24           1.96        4.00
tt sample 1 24           1.87        4.00
tt sample 2 25           1.75        4.00
tt sample 3 24           1.89        4.00
tt sample 4 24           1.80        4.00
tt sample 5 24           1.91        4.00
=========== ============ =========== ==========

The calibration transient is run with ``reltol=1e-4``. A looser tolerance halves its time but moves the
tone gain by 0.24 dB ("sahbal design failures", section 5.7).

9 Calibration after power-up
============================

``make powerup`` calibrates with the tone on after both rails have been ramped from 0 V, at tt, ss_cold and
ff_hot. Each rail ramps linearly to its final value (VDDL 0.8 V and VDDA 1.2 V at tt) in 1 us or in
100 us, one rail first and the other starting when the first has arrived. Reset is held low until 20 us
after both rails pass 90 %, and the 25 MHz clock runs from VDDA throughout. The controller is
co-simulated from 0 V, and its pins are scaled by VDDA so that they never rise above the rail that
supplies its cells. Bench ``cal`` runs in the same target and gives each corner's settled code, which
every power-up run must reach again.

Each run is two decks. ``powerup_ramp.sp`` ramps the rails with steps of up to 50 ns, without the tone,
and stops 200 ns before reset release. ``powerup.sp`` starts from every node's voltage at that point,
held by ``.ic`` through its operating point. The -25 dBm tone at 4 GHz starts with it, 200 ns before
release, and from there the step is 10 ps at most, as in bench ``cal``. ngspice keeps one maximum step
for a whole transient, and a 10 ps step over the 210 us of a slow run would take about two days ("sahbal
design failures", section 5.8). The controller holds reset throughout the first deck, so it hands over no
state of its own.

A run fails when the rails are not at their final values at the hand-over, when the pins do not hold
the reset code with the detectors on, when VX in the 20 ns before release is more than 20 mV from half of
VDDL or the VDDL current is more than 20 % from the replica's budget, or when done does not rise within
30 to 40 clock cycles of release. The second deck stops 32 cycles after release, so a later done also
fails. For the five-bit trim of the run below the window was 26 to 40 cycles and the deck stopped 28
cycles after release. ``tools/powerup_table.py`` writes the table to ``build/powerup/table.md`` and exits non-zero when
any run fails or ends on another code than bench ``cal`` at its corner.

The table below comes from the benches of commit ff79278 (five-bit trim, reset code 12), with the three
drawn blocks (LNA core, trim array and decap) extracted and the others as schematics. The same benches
and configuration as ``make powerup`` ran in six ``signoff sim`` calls of one to three jobs, about 95
minutes on four cores of a machine shared with other runs, and ``tools/powerup_table.py`` joined their
folders. CPU time is that of both transients on one thread. Bench ``cal`` took 814, 859 and 698 s for its
transient at tt, ss_cold and ff_hot.

======= ========= ========== ================= ==================== ==== ============ ====== ======= ======
Corner  Ramp (us) First rail VX at release (V) VDDL at release (mA) Code Settled code Cycles CPU (s) Status
======= ========= ========== ================= ==================== ==== ============ ====== ======= ======
tt      1         VDDL       0.4092            1.444                11   11           26     992     pass
tt      1         VDDA       0.4092            1.444                11   11           26     919     pass
tt      100       VDDL       0.4092            1.444                11   11           26     1582    pass
tt      100       VDDA       0.4092            1.444                11   11           26     1554    pass
ss_cold 1         VDDL       0.3694            1.072                13   13           26     996     pass
ss_cold 1         VDDA       0.3694            1.072                13   13           26     932     pass
ss_cold 100       VDDL       0.3694            1.072                13   13           26     1617    pass
ss_cold 100       VDDA       0.3694            1.072                13   13           26     1876    pass
ff_hot  1         VDDL       0.4486            2.097                11   11           26     730     pass
ff_hot  1         VDDA       0.4486            2.097                11   11           26     751     pass
ff_hot  100       VDDL       0.4486            2.097                11   11           26     1261    pass
ff_hot  100       VDDA       0.4486            2.097                11   11           26     1631    pass
======= ========= ========== ================= ==================== ==== ============ ====== ======= ======

Every run reaches its corner's settled code, 11 at tt and ff_hot and 13 at ss_cold, with both passes on
that code, and raises done on the 26th clock edge after release. At the hand-over, before the tone,
VX equals the settled operating point of bench ``cal`` within 1 uV at every corner (0.40917, 0.36945
and 0.44865 V). In the 20 ns before release, with the tone on, VX lies within 0.03 mV of it, and the
VDDL current lies 0.2 to 0.6 % above the settled operating point's, which has no tone. Both ramps in
either order thus leave the circuit where bench ``cal`` starts, and the tone's earlier start (200 ns
before release against 50 ns) moves no decision. The step after the tone's start stays under 8.6 ps.

Not covered: the sf_hot and fs_cold corners, the crossings of section 13, mismatch samples, rails
ramped together or slower than 100 us, and a done later than the second deck's end. The ramp deck writes only its
last 40 ns, so the pins' levels during the ramp follow from the deck's scaling and were not read
back.

10 Loops and start-up
=====================

The loop and start-up figures below were made with
``signoff sim signoff/sahbal.toml loop bias_loop bias_step startup --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 -j 3``
on commit c1add24 (core extracted, other blocks schematic). The servo loop (bench ``loop``) is broken at
the OTA's gate input. The irep loop of the bias cell (bench ``bias_loop``) is broken at both gates of the
sink's error amplifier at once, with the test signal in antiphase, and loaded by the signal path's
replica, its 4 pF and M1's gate. Both loops cross unity once at every corner. The irep step (bench
``bias_step``) is the time for the amplifier's error to settle within 5 % after a 1 mV step at its
reference gate, which it does without overshoot at every corner.

======= ================== =============== ================== ================= ============== ================= ==============
Corner  Servo DC gain (dB) Servo UGF (MHz) Servo margin (deg) irep DC gain (dB) irep UGF (MHz) irep margin (deg) irep step (ns)
======= ================== =============== ================== ================= ============== ================= ==============
tt      45.8               2.15            62.9               61.4              0.97           79.3              409
ss_cold 46.6               1.85            61.8               58.1              0.77           80.9              535
ff_hot  45.2               2.58            63.4               62.2              1.20           76.6              308
sf_hot  43.8               1.95            66.0               59.0              0.93           78.2              414
fs_cold 46.9               2.29            60.6               62.8              0.99           79.9              405
======= ================== =============== ================== ================= ============== ================= ==============

The start-up bench ramps both rails from 0 V and gives the time from the later rail at 90 % until VX
and the VDDL current stay settled, in the table below. When VDDL ramps last over 100 us, VX follows its
last 10 % at half the rail for 10 us, which sets the worst case.

======= ===================== ===================== ======================= =======================
Corner  1 us, VDDL first (us) 1 us, VDDA first (us) 100 us, VDDL first (us) 100 us, VDDA first (us)
======= ===================== ===================== ======================= =======================
tt      2.62                  1.60                  0                       9.67
ss_cold 3.38                  2.34                  0                       9.73
ff_hot  1.98                  1.03                  0                       9.65
sf_hot  2.29                  1.27                  0                       9.62
fs_cold 2.35                  1.34                  0                       9.76
======= ===================== ===================== ======================= =======================

The servo margin and start-up at the crossings of process, passives, temperature and rails are given in
section 13.

The two-tone bench (``iip3``) first finds the code of least small-signal imbalance at 4 GHz, as the
calibration would, then runs two tones 10 MHz apart at -40 and -30 dBm each and once with no input. It
reports an intercept only where both third-order products rise 2.7 to 3.3 dB per dB and stand 20 dB above
the floor of the run with no input, and fails otherwise. In the CI run of section 6 it found code 24,
slopes of 3.03 and 3.08, products 22.0 to 22.8 dB above the floor at -40 dBm and an IIP3 of 8.79 dBm
(tt, core extracted). The levels lie 10 dB below those of the first bench, because the
products rose 3.5 dB per dB at -20 dBm once the detectors' switches sat at 0 V ("sahbal design failures",
section 6.5).

11 Blocks
=========

11.1 Trim array
---------------

The trim deck (``benches/blocks/trim.sp``) drives OUTN at VX's DC level, sets the code through kit
buffers and gives the admittance of the five-bit trim array alone. Each unit is a 74.5 fF cap_cmim in
series with an rppd split by its NMOS switch, whose source sits at 0 V, so the step follows rppd. From
tt it falls by 8.8% at ss_cold and rises by 8.1% at ff_hot (4 GHz, schematic), against 8.6% and 9.8% for
rppd alone. The table below gives, for each corner, frequency and netlist, the conductance and
capacitance at codes 0, 12 and 31 and the range of the step between adjacent codes. Every code lies
within 2.3 uS of the straight line from code 0 to code 31. The schematic rows come from
``signoff sim signoff/sahbal.toml trim --corner CORNER --samples 0 --schematic``, and the extracted rows
from the same command without ``--schematic``, which simulates the drawn array's extracted netlist.

======= ========= ========= ============= ============== ============== ============== ============= ============== ==============
Corner  Frequency Netlist   G code 0 (uS) G code 12 (uS) G code 31 (uS) Step (uS)      C code 0 (fF) C code 12 (fF) C code 31 (fF)
======= ========= ========= ============= ============== ============== ============== ============= ============== ==============
tt      3.4 GHz   schematic 74            1821           4588           144.4 to 145.9 52.4          59.1           69.8
tt      3.4 GHz   extracted 117           1775           4396           135.4 to 138.6 146.5         149.0          153.0
tt      4.0 GHz   schematic 102           1860           4643           145.3 to 146.8 52.3          56.9           64.2
tt      4.0 GHz   extracted 161           1823           4451           135.9 to 139.1 146.3         146.9          147.8
tt      4.5 GHz   schematic 128           1894           4691           146.0 to 147.5 52.2          55.6           61.0
tt      4.5 GHz   extracted 202           1867           4500           136.2 to 139.5 146.1         145.6          144.8
ss_cold 3.4 GHz   schematic 81            1675           4200           132.2 to 133.1 52.6          57.2           64.6
ss_cold 3.4 GHz   extracted 129           1644           4041           124.3 to 126.8 147.2         147.8          148.8
ss_cold 4.0 GHz   schematic 112           1715           4254           132.9 to 133.8 52.5          55.5           60.2
ss_cold 4.0 GHz   extracted 177           1695           4097           124.6 to 127.2 147.0         146.1          144.8
ss_cold 4.5 GHz   schematic 141           1752           4303           133.6 to 134.5 52.3          54.4           57.7
ss_cold 4.5 GHz   extracted 222           1742           4147           124.8 to 127.4 146.7         145.0          142.4
ff_hot  3.4 GHz   schematic 68            1956           4943           155.3 to 157.6 52.3          61.4           76.0
ff_hot  3.4 GHz   extracted 107           1892           4714           144.7 to 149.0 145.8         150.5          158.0
ff_hot  4.0 GHz   schematic 94            1994           5001           156.2 to 158.7 52.2          58.6           68.9
ff_hot  4.0 GHz   extracted 146           1938           4771           145.2 to 149.6 145.7         147.8          151.4
ff_hot  4.5 GHz   schematic 118           2027           5050           156.9 to 159.6 52.1          57.0           64.8
ff_hot  4.5 GHz   extracted 183           1979           4819           145.6 to 150.0 145.5         146.3          147.7
sf_hot  3.4 GHz   schematic 76            1766           4443           139.8 to 141.1 52.7          58.7           68.3
sf_hot  3.4 GHz   extracted 120           1723           4258           130.6 to 133.9 147.0         148.8          151.8
sf_hot  4.0 GHz   schematic 104           1805           4497           140.6 to 142.0 52.6          56.6           63.0
sf_hot  4.0 GHz   extracted 164           1771           4312           131.0 to 134.3 146.8         146.8          146.9
sf_hot  4.5 GHz   schematic 131           1839           4544           141.2 to 142.7 52.5          55.4           60.0
sf_hot  4.5 GHz   extracted 206           1815           4361           131.3 to 134.5 146.6         145.6          144.1
fs_cold 3.4 GHz   schematic 74            1847           4655           146.5 to 148.1 52.2          59.3           70.6
fs_cold 3.4 GHz   extracted 117           1799           4459           137.5 to 140.8 146.3         149.1          153.7
fs_cold 4.0 GHz   schematic 101           1886           4711           147.4 to 149.1 52.1          57.0           64.9
fs_cold 4.0 GHz   extracted 159           1847           4515           138.1 to 141.4 146.1         146.9          148.3
fs_cold 4.5 GHz   schematic 127           1920           4760           148.1 to 149.8 52.0          55.7           61.6
fs_cold 4.5 GHz   extracted 200           1891           4564           138.5 to 141.8 145.9         145.6          145.2
======= ========= ========= ============= ============== ============== ============== ============= ============== ==============

The code-dependent capacitance is at most 12.2 fF over the codes on the extracted array (ff_hot,
3.4 GHz) and 6.5 fF at tt, within the 20 fF that the calibration budget allows. On the schematic, which
carries none of the bottom plates' fringe, it reaches 23.8 fF at ff_hot and 3.4 GHz. At the supply
crossings the extracted step at 4 GHz is 146.2 uS at ff_hot with 0.72/1.08 V and 129.9 uS at ss_cold with
0.88/1.32 V, within 3% of those corners' own supplies. The drawn array holds 147 fF on OUTN at code 12
(tt, 4 GHz, extracted). Most of it is the bottom plates' fringe, about 1.5 fF a unit, and the top-plate
strips.

The half-unit bit (``circuits/trim_fine.spice``) is one unit at twice each series impedance, placed
outside the common-centroid array, so its step is half the array's. Its deck
(``benches/blocks/trim_fine.sp``) has no recorded run in this datasheet.

11.2 Detector path
------------------

The detector path (``sahbal_det`` in ``circuits/sahbal.spice``) keeps path A of the swap closed whenever
sel_b is low, so each output carries one closed switch and one detector input during and after
calibration. The detectors' 600 fF coupling caps sit ahead of the 2 um swap switches (in
``circuits/swap.spice``), so every switch passes the tone at the detector gates' DC of 0 V with the full
VDDA on its gate, and OUTP's and OUTN's different DC levels give the two outputs' paths no different
losses. The swap pins come from two cross-coupled NOR gates, so one path opens before the other closes.
The followers are 16u/0.3u at 1.6 uA at tt (1.07 uA at ss_cold), on 8 kohm gate resistors. The
detectors' current sources and the comparator's preamplifier tails hang on filtered copies of pb, so
turning the detectors on and off leaves pb, and with it M1's gate and VX, nearly still.

The detector, kick and offset figures below come from
``signoff sim signoff/sahbal.toml detector kick --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 -j 4``,
``signoff sim signoff/sahbal.toml offset --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 -j 2`` and
the comparator deck (``signoff sim signoff/sahbal.toml comparator --corner CORNER --samples 0``, one corner
a run, on commit 606e2bc, whose comparator and bias netlists are those of 516c7c7), on the circuits of
commit 516c7c7, schematic. Every fixture of the detector path takes pb from the bias cell's own
core (``bias_core`` in ``circuits/bias.spice``), so each pb unit carries what it carries in the circuit at
that corner (the pb unit column). The detector deck feeds the path from ideal 4 GHz tanks. The slope is
that of the difference of the two detector outputs per dB on one input. Settling is the difference's
distance from its value 160 ns later, 55 ns after a 2.5 dB step up or down on one input and 55 ns after
the swap with 2.5 dB between the inputs. Load is the capacitance that each output sees with the
detectors off (after done) and on.

======= =================== =================== =================== ================================== ====================== ================== ============ =================
Corner  Slope 45 mV (mV/dB) Slope 50 mV (mV/dB) Slope 56 mV (mV/dB) Settle after 2.5 dB up / down (mV) Settle after swap (mV) Load off / on (fF) pb unit (uA) Path current (uA)
======= =================== =================== =================== ================================== ====================== ================== ============ =================
tt      1.63                1.98                2.42                0.006 / 0.006                      0.013                  30.5 / 32.7        1.69         14.4
ss_cold 1.85                2.23                2.72                0.011 / 0.011                      0.056                  29.8 / 31.5        1.33         11.3
ff_hot  1.22                1.49                1.85                0.003 / 0.025                      0.007                  30.2 / 32.6        2.34         20.1
sf_hot  1.25                1.53                1.89                0.004 / 0.027                      0.003                  29.2 / 31.1        1.97         16.0
fs_cold 1.85                2.24                2.72                0.026 / 0.006                      0.012                  31.0 / 33.2        1.56         14.0
======= =================== =================== =================== ================================== ====================== ================== ============ =================

The plan's budget for the settling is 0.2 mV both ways 55 ns after a code change or the swap, which
every corner meets ("sahbal design failures", sections 6.10 and 6.11). The first decision after the swap
comes 140 ns after it.

The kick bench (whole top level, no tone) gives the peak deviation of VX from its settled value when the
detectors turn off and on and when the swap changes state, listed below.

======= ================== ================= =========
Corner  Detectors off (mV) Detectors on (mV) Swap (mV)
======= ================== ================= =========
tt      0.39               0.15              0.33
ss_cold 0.40               0.27              0.26
ff_hot  0.32               0.15              0.40
sf_hot  0.28               0.10              0.26
fs_cold 0.47               0.24              0.39
======= ================== ================= =========

11.3 Offset and comparator
--------------------------

The offset bench (command ``benches/offset.py``, schematic) takes 20 fixed seeds through the kit's
mismatch sections. The pair's offset comes from an operating point, the comparator's from a bisection on
its input at the detectors' common mode, and a nominal transient gives the slope that refers the sum to
the detector input in dB at 45 mV. The comparator deck gives the decision time for 1 mV and the
comparator's current. The table below comes from the runs of section 11.2.

======= ================= =============== ===================== ========= =================== ========== =================== ====================== =======================
Corner  Offset sigma (mV) Pair sigma (mV) Comparator sigma (mV) Mean (mV) Slope 45 mV (mV/dB) Sigma (dB) Mean + 3 sigma (dB) Decision for 1 mV (ns) Comparator current (uA)
======= ================= =============== ===================== ========= =================== ========== =================== ====================== =======================
tt      1.26              1.08            0.64                  -0.21     1.63                0.77       2.5                 1.42                   11.0
ss_cold 1.25              1.08            0.65                  -0.23     1.85                0.68       2.1                 2.15                   8.4
ff_hot  1.30              1.09            0.63                  -0.20     1.22                1.06       3.3                 1.17                   15.2
sf_hot  1.31              1.09            0.65                  -0.19     1.25                1.04       3.3                 1.88                   12.1
fs_cold 1.24              1.08            0.63                  -0.23     1.85                0.67       2.1                 1.13                   10.8
======= ================= =============== ===================== ========= =================== ========== =================== ====================== =======================

The pair-plus-comparator sigma of 1.24 to 1.31 mV meets the plan's 2 mV at every corner; mean plus 3
sigma is 2.1 to 3.3 dB. No bench measures the trim range on either side of the calibrated code, so these
figures are not compared with it. In dB at 45 mV the sigma is 0.67 to 0.77 dB at tt, ss_cold and
fs_cold, within the plan's 0.8 dB, and 1.04 and 1.06 dB at sf_hot and ff_hot, where the slope is least
(section 18).

11.4 Bias cell
--------------

The bias and OTA decks (``signoff sim signoff/sahbal.toml bias ota --corner CORNER --samples 0 -j 2``,
schematic) load the bias cell with the signal path and its servo, as in the top level. The bias deck
gives irep, the node's voltage, the VDDL current with the servo closed, the bias cell's own VDDA
current, a pb unit copy, the sink's error with irep forced to 0.12 V against 0.4 V, and the worst of
five start-up cases (1 us ramps together or 5 us apart, 100 us ramps 50 us apart). The table below comes
from ``signoff sim signoff/sahbal.toml bias --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 -j 3``
on commit 0aae8e7 (replica with its 220 ohm source resistor, irep trimmed to 43 uA at tt).

======= ========= ============= ========= =============== ============ ======================== =============
Corner  irep (uA) irep node (V) VDDL (mA) VDDA, bias (uA) pb unit (uA) Sink error at 0.12 V (%) Start-up (us)
======= ========= ============= ========= =============== ============ ======================== =============
tt      43.0      0.303         1.439     22.1            1.69         0.7                      0.69
ss_cold 34.1      0.164         1.066     17.5            1.33         1.4                      0.95
ff_hot  59.1      0.451         2.093     30.3            2.34         -2.5                     0.46
sf_hot  50.0      0.276         1.690     25.7            1.97         -3.2                     0.64
fs_cold 39.8      0.344         1.330     20.4            1.56         0.9                      0.88
======= ========= ============= ========= =============== ============ ======================== =============

Twenty fixed-seed mismatch samples at tt were run on the cell before the replica's source resistor and
the irep trim to 43 uA (``signoff sim signoff/sahbal.toml bias --corner tt --samples 20 -j 2``,
schematic). irep has a mean of 49.93 uA and a sigma of 0.904 uA, so sigma/mean is 1.81 %. The VDDL
current of the same samples, which adds the replica's and M1's own mismatch, ranges from 1.069 to
1.190 mA (sigma/mean 2.76 %). At ss_cold the 20 samples give an irep sigma/mean of 2.09 % about
39.47 uA.

11.5 Servo OTA
--------------

The OTA deck drives the amplifier open loop into Rb, Cc and M2's gate of the signal path, with VX held
at half the rail. The offset is the input difference that puts the output at 0.45 V, and the slew rate
is that of the output for a 0.8 V input step. The table below comes from
``signoff sim signoff/sahbal.toml ota loop startup --corner CORNER --samples 0 -j 3`` on the tree of
commit ac9c5c3 (core extracted, other blocks schematic), with Cf at 8.5 pF.

======= ======= ============ =================== ============ =========== ============== ================
Corner  gm (uS) DC gain (dB) UGF with load (kHz) Current (uA) Offset (mV) Slew up (V/us) Slew down (V/us)
======= ======= ============ =================== ============ =========== ============== ================
tt      37.6    26.8         315                 5.76         7.4         0.300          0.327
ss_cold 33.4    27.1         256                 4.42         5.3         0.208          0.232
ff_hot  42.0    26.5         389                 8.09         9.9         0.465          0.501
sf_hot  36.7    26.0         308                 6.69         7.9         0.345          0.376
fs_cold 38.2    27.3         320                 5.34         7.6         0.279          0.306
======= ======= ============ =================== ============ =========== ============== ================

The same runs give a servo phase margin of 61.3 (tt), 60.1 (ss_cold), 61.8 (ff_hot), 64.5 (sf_hot) and
58.9 degrees (fs_cold), and start-up within 9.55 to 9.71 us, set by the case with 100 us ramps and VDDA
first. The slew rate meets the plan's 0.2 V/us at every corner.

12 Layout
=========

The decoupling capacitor, the trim array and the LNA core are drawn by ``layout/core.py`` from the kit's
PCells (``make layout`` writes ``build/gds/CELL.gds``). Each is clean of the kit's DRC rules (antenna
rules not run) and matches its schematic in LVS, and the benches simulate its extracted netlist with wire
capacitance. Wire resistance and the coils are not extracted. Figure 6 shows the three cells.

.. figure:: layout.png
   :width: 100%

   Figure 6. Drawn blocks, left to right: decap (111.2 by 110.7 um), trim_array (149.0 by 107.6 um) and
   lna_core (125.6 by 166.2 um), from ``make plot`` (KLayout, kit layer colours).

Each drawn block has a sign-off configuration of its own (``signoff/decap.toml``,
``signoff/trim_array.toml``, ``signoff/lna_core.toml``), which runs the kit's KLayout DRC deck, the LVS
match, the extraction and one block deck at the five corners. The figures below are from ``signoff run``
of each configuration (``-j 2``).

========== ============= ========== ========== ===== ===================== ===================================================== ========
Block      Size (um)     Area (um2) DRC errors LVS   Wire capacitance (fF) Row, worst corner                                     Run time
========== ============= ========== ========== ===== ===================== ===================================================== ========
decap      111.2 x 110.7 12,313     0          match 47.6                  3.45 ohm at 3.4 GHz (ff_hot), at most 4               10 s
trim_array 149.0 x 107.6 16,032     0          match 542                   step of 124.3 uS (ss_cold), at least 100              22 s
lna_core   125.6 x 166.2 20,876     0          match 432                   M1 over replica current 25.66 (ss_cold), 25.6 to 38.4 12 s
========== ============= ========== ========== ===== ===================== ===================================================== ========

The wire capacitance is signoff's sum over every net, and for the trim array 189 fF of it lies between
the bit lines, which the kit buffers hold at DC. The trim array's run includes its planted fault (bits
1 and 2 crossed at the units), which LVS catches.

The decap is four 50 um cmim squares with their top plates on VX and their bottom plates and a substrate
tie on VSS. The trim array places its 31 units and one always-off unit in a 4 by 8 grid, each bit's units
in pairs that are point-symmetric about the grid's centre, inside a ring of dummy units whose terminals are
all on VSS. Bit 0 and the always-off unit share the pair next to the centre.

The LNA core stands its capacitors in two columns: Cdc (two 53 um units) over the 4 pF gate capacitor on
the left, Cc (two 58 um units) on the right. SRC is the spine between the columns, where the bottom plates
of Cdc on Metal5 meet the top plates of Cc on TopMetal1, and it runs down onto the source bus of M1. M1
lies under Cc as one row of 5 um fingers, its two halves on either side of the three-finger replica, with
two dummy fingers on VDDL at each end and one unbroken poly pitch through the row. M2 lies below it, with
OUTN tapped at the centre of its row. RFIN leaves at the left edge, SRC at the top, OUTP, VX and VG2 at the
right edge and OUTN and VSS at the bottom. The buses that carry the stack current (SRC, OUTP, OUTN and
VSS) are 3 um of Metal2 and 3 um of Metal3 in parallel, which keeps them under 0.42 mA/um at 2.5 mA, and
no contact column carries more than 0.1 mA. The core's block deck holds VX and the gate of M2 with bench
sources and feeds the replica 43 uA, so that its row checks the mirror between M1 and the replica alone.
The replica's source reaches VDDL through a 220 ohm rppd drawn below the n-well under the replica,
whose well tie is split to let its source columns pass.

Each row has its two current buses on opposite sides, so that no column passes the other net's bus. M1's
source columns rise to the SRC bus above the row and its drain columns fall to the OUTP bus below it,
across the poly strap. The gates are contacted only under the source columns, and each contact rises to
the IREP strip on Metal2 between the row and the OUTP bus. M2 is drawn the other way up: its drain
columns rise across the poly strap to the OUTN bus above the row, its gates are contacted under the
source columns onto a G2 strip on Metal2, and its source columns fall onto the substrate tie, with the VSS
bus over the tie. OUTN reaches the bottom edge on a Metal4 strap across the row.

The extracted core adds the capacitance below to the nets that the schematic once loaded with estimates
(src 91 fF, outp 20 fF, outn 20 fF and g2 56 fF, all to VSS). What remains between SRC and OUTP lies
inside the row, between the kit's interleaved source and drain contact columns. Most of the capacitance
from SRC and G2 to VSS is the substrate capacitance of the MIM bottom plates (Cdc on SRC, Cc on G2).
Cc itself lies between SRC and G2, so their coupling only adds to it.

==== ========== ====== ====== ======= ======= ================================================================
Net  Total (fF) To VSS To SRC To OUTP To OUTN To others
==== ========== ====== ====== ======= ======= ================================================================
src  188.6      77.4          48.5            28.5 to g2, 20.0 to rfin, 14.2 to irep and VDDL
outp 100.0      3.0    48.5           0.3     24.1 to VDDL (the n-well under the bus), 23.3 to irep, 0.5 to g2
outn 50.2       37.6          0.3             10.9 to g2, 1.3 to VDDL
g2   112.2      72.0   28.5   0.5     10.9    0.3 to VDDL
==== ========== ====== ====== ======= ======= ================================================================

With this core, the trim array and the decap extracted, the small-signal benches at code 12 and tt
(bench ``typ``, ``signoff sim --corner tt --samples 0``) give a least differential gain of 15.60 dB over
3.4 to 4.5 GHz, 17.86 dB at 4 GHz, a worst noise figure of 5.09 dB, a worst S11 of -12.18 dB and
-0.10 dB of AC imbalance at 4 GHz. M2 makes 1.43 of F - 1 at 3.4 GHz. The wires from the core's edge to
the coils' pads stay estimated in ``sahbal_rf`` (10 fF on each of SRC, OUTP and OUTN), and the coils and
R1 were not retuned for this core.

The coils (L1 2.94 nH, L2 2.78 nH, L3 1.31 nH, Q of 10), the half-unit trim bit, the bias, OTA,
reference, detectors, comparator, swap switches and the top-level wiring are not drawn. The top level's
routes to the coils are estimated wire loads.

13 Crossings
============

``make crossings`` runs the typ, loop and startup benches at the process and passives of ss_cold and
ff_hot, and at the crossed passives (ss with bcs, ff with wcs), each at 0 and 85 C with each rail at either
end (VDDL 0.72 or 0.88 V, VDDA 1.08 or 1.32 V). Its run on commit 403cbce (``make crossings JOBS=3`` in a
clean clone, drawn blocks extracted) is tabulated for all 96 runs in "Crossing runs", a generated table
in ``doc/``. The worst figures are given below. The typ bench runs at code 12, without calibration.

==================== =============== ============= ============== ============================ ================== =============
Process and passives Least gain (dB) Worst NF (dB) Worst S11 (dB) AC imbalance at code 12 (dB) Servo margin (deg) Start-up (us)
==================== =============== ============= ============== ============================ ================== =============
ss, wcs (ss_cold)    15.94           5.67          -11.30         -0.26 to 0.11                58.8               10.00
ff, bcs (ff_hot)     16.53           5.59          -10.18         -0.36 to -0.02               60.0               9.68
ss, bcs              16.46           5.59          -10.29         -0.81 to -0.43               59.1               9.71
ff, wcs              16.05           5.66          -11.48         0.20 to 0.53                 59.7               9.94
==================== =============== ============= ============== ============================ ================== =============

Every run converged and holds its row. The untrimmed imbalance at ss with bcs passives, up to 0.81 dB,
lies inside the trim range. An earlier run stopped at ss with bcs passives, 0 C and VDDL at 0.72 V,
before the replica's source resistor was added ("sahbal design failures", section 1.11).

14 Mismatch
===========

``make mismatch`` runs the cal bench at tt, ss_cold and sf_hot with five fixed-seed mismatch samples each
and tabulates the imbalance with the codes of both passes (``build/mismatch/table.md``). The figures below
come from ``make mismatch JOBS=8`` on commit d9f98d4's circuits and benches (six-bit trim, core extracted,
detectors on the bias cell's own current), about 37 minutes on eight cores with nothing else running.
The residual is the reported imbalance over the array's unit step at the final code, as in row
``trim_residual``, which judges the runs without mismatch only.

================ ========================= ========== ========== =================== ================= ============= ================
Run              Untrimmed at code 24 (dB) Pass codes Final code Tone imbalance (dB) AC imbalance (dB) Reported (dB) Residual (units)
================ ========================= ========== ========== =================== ================= ============= ================
tt               -0.011                    23, 23     24         -0.011              -0.003            0.011         0.05
tt sample 1      -0.017                    22, 25     24         -0.016              -0.005            0.016         0.07
tt sample 2      -0.028                    19, 29     25         0.085               0.093             0.093         0.43
tt sample 3      0.024                     22, 24     24         0.023               0.032             0.032         0.14
tt sample 4      -0.018                    22, 25     24         -0.020              -0.011            0.020         0.09
tt sample 5      0.023                     21, 26     24         0.023               0.033             0.033         0.15
ss_cold          -0.273                    26, 26     27         0.073               0.085             0.085         0.38
ss_cold sample 1 -0.287                    24, 28     27         0.062               0.076             0.076         0.35
ss_cold sample 2 -0.285                    22, 31     27         0.053               0.064             0.064         0.29
ss_cold sample 3 -0.242                    25, 27     27         0.104               0.115             0.115         0.52
ss_cold sample 4 -0.278                    24, 27     26         -0.056              -0.045            0.056         0.25
ss_cold sample 5 -0.248                    23, 29     27         0.098               0.110             0.110         0.49
sf_hot           -0.000                    23, 23     24         -0.001              0.007             0.007         0.04
sf_hot sample 1  -0.007                    22, 25     24         -0.006              0.004             0.006         0.03
sf_hot sample 2  -0.014                    17, 32     25         0.086               0.097             0.097         0.49
sf_hot sample 3  0.037                     21, 25     24         0.034               0.043             0.043         0.21
sf_hot sample 4  -0.004                    21, 26     24         -0.008              0.003             0.008         0.04
sf_hot sample 5  0.030                     20, 27     24         0.030               0.037             0.037         0.18
================ ========================= ========== ========== =================== ================= ============= ================

Every run finishes in 30 cycles and meets the imbalance row; the worst is ss_cold sample 3, 0.115 dB
after trim. The pass codes lie 17 and 32 apart at worst (sf_hot sample 2), and the mean of the two
still lands within 0.097 dB of the balance there. Two samples at ss_cold (3 and 5) end just over and
just under half a unit (0.52 and 0.49), where the offset and the mean leave the final code one fine step
from the balance. On the five-bit trim (commit 403cbce) the same bench left up to 0.245 dB, with the
nominal tt run and three samples a step low ("sahbal design failures", section 6.9).

15 Behavioural model
====================

``model/sahbal_model.py`` writes the balun as its small-signal equations at each frequency, on six
nodes: the pin RFIN, M1's source SRC, M2's gate G2, OUTP, OUTN and the shared node VX. M1's gate, which
its 4 pF holds only near AC ground, is folded into M1 as a capacitive divider against the 4 pF and the
wiring ("sahbal design failures", section 5.15).

- Input: the admittance at SRC is M1's gm + gmb + gds with its capacitances, beside L3 to VDDL, Cdc to
  the pad and RFIN, and M2's gate through Cc; S11 comes from the pin's impedance against 50 ohm.
- OUTP: M1's (gm + gmb) times the source voltage, into Z1, which is L1 with a coil loss of Q 10 at
  4 GHz in parallel with R1, the node's capacitance, M1's output conductance, the 150 fF mixer load and
  the detector path's load in its state.
- OUTN: M2's gm times the Cc divider's share of the source voltage, into Z2, which is L2 with its loss,
  the node's capacitance, M2's output conductance, the mixer and detector loads and the trim array's
  admittance at the code (array and fine unit).
- VX: both tanks' return currents onto the decap and the servo's node.
- Conditions: balance wants gm1·R1 = gm2·R2, cancellation gm2·R2 = R1/Rs; both are printed from the
  same parameters.
- Noise: the drain noise of M1 and M2, the thermal noise of R1, Rb, the coils' loss and the source,
  each a current into the same equations, give the noise figure on the differential output.

One solve of those nodal equations gives the differential gain, the balance across the tanks, the match
and the noise figure. Nothing is fitted: M1's and M2's operating points (gm, gmb, gds, the intrinsic and
overlap capacitances, the junctions and the drain noise) come from the core's operating point in the
whole circuit, the coils and capacitors from their subcircuits, R1 and Rb from the resistor model's
``r_dc`` ("sahbal design failures", section 5.16), and the trim, fine-unit and detector loads from their
decks, each at the corner that signoff gives. The detectors compare the outputs' amplitudes against
ground through the detector curve, the comparator trips at the pair's and its own offset, and the
controller's two passes, swap and mean are those of ``rtl/sahbal_cal.sv``.

The command bench ``model`` (``model/bench.py``, ``make model`` for all five corners) runs the decks
below and fails when any of them fails.

============== ======================================================== ============================================================================================================================================================
Run            Deck                                                     Gives
============== ======================================================== ============================================================================================================================================================
Operating point `benches/model_op.sp`                                   M1's and M2's operating points, R1, Rb and every capacitor of the netlist, detectors off
Trim array     `benches/blocks/trim.sp`, `benches/blocks/trim_fine.sp`  the array's and the fine unit's conductance and capacitance at every code, 3.4, 4.0 and 4.5 GHz
Detector loads `benches/model_loads.sp`                                 each output's load by the detector path off, in pass 1 and in pass 2
Tone           `benches/model_tone.sp`                                  the -25 dBm tone's balance less the small-signal one, across the tanks and at the detectors, and OUTP's tone amplitude
Detector curve `benches/model_detector.sp`                              the detector output from 6 dB below to 6 dB above OUTP's tone amplitude, 200 ns a level
Offsets        `benches/offset_pair.sp`, `benches/offset_comparator.sp` pair and comparator offset over the offset bench's 20 fixed seeds, biased from the bias cell
Core mismatch  `benches/model_mismatch.sp`                              balance at array code 12 and the span from code 0 to 31 over 20 fixed seeds (201 to 220)
Check          `benches/ac.sp`, `benches/noise.sp`                      the whole circuit's differential gain, balance, S11 and noise figure at the model's code
============== ======================================================== ============================================================================================================================================================

The whole circuit's AC and ``.noise`` are only the check: ``gain_error_db`` (row ``model_gain``) is the
worst difference in differential gain over 3.4, 4.0 and 4.5 GHz at the model's calibrated code, and the
bench prints the worst differences in balance, noise figure and S11 beside it. With M2's gm taken 20%
low in a copy of the tt parameters of the run below, the model's gain leaves the recorded transistor AC
by 0.71 to 0.83 dB over the three frequencies (``tests/test_model.py``), so the check can fail. The model then draws 500 fixed-seed Gaussian
samples of the untrimmed balance, the trim span and the total detector offset, calibrates each and
prints ``yield_pct``, the share within 0.6 dB after trim, with the worst draw and the share of passes
that end on code 0 or 63 (``clipped_pct``). It writes the draws to ``draws.csv`` and its parameters to
``parameters.json`` in the run folder. Comparator noise, which no bench measures, is not modelled, nor
is the swap switches' mismatch at 4 GHz, since the offset bench takes the pair at DC.

The table below comes from ``signoff sim signoff/sahbal.toml model --corner
tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0 -j 5`` (what ``make model`` runs) on commit 4c25eb9 (six-bit
trim, decap, trim array and LNA core extracted, other blocks schematic), about 10 minutes for the five
corners on five cores. The gain error is the model's differential gain less the transistors' at each of
the three frequencies; the balance, noise-figure and S11 errors are the worst over them. The
transistors' code is that of bench ``cal`` in the CI run of section 6. Figure 5 shows the draws.

======= ========= =============== =================================== ================== ============= =================== ================= ====== ====== ======= ========================= =================
Corner  Yield (%) Worst draw (dB) Gain error 3.4 / 4.0 / 4.5 GHz (dB) Balance error (dB) NF error (dB) Model code (passes) Transistors' code gm1 R1 gm2 R2 R1 / Rs Slope at the tone (mV/dB) Offset sigma (mV)
======= ========= =============== =================================== ================== ============= =================== ================= ====== ====== ======= ========================= =================
tt      100       0.240           -0.033 / -0.007 / +0.038            0.008              0.052         24 (23, 23)         24                4.35   4.16   3.72    3.66                      1.26
ss_cold 100       0.188           -0.034 / +0.004 / +0.049            0.012              0.051         26 (25, 25)         27                4.08   3.89   4.07    3.76                      1.25
ff_hot  100       0.266           -0.032 / -0.015 / +0.025            0.002              0.055         24 (23, 23)         24                4.64   4.51   3.31    3.01                      1.30
sf_hot  100       0.258           -0.030 / -0.004 / +0.038            0.004              0.055         24 (23, 23)         24                4.31   4.16   3.61    2.92                      1.31
fs_cold 100       0.252           -0.035 / -0.010 / +0.038            0.010              0.049         24 (23, 23)         24                4.41   4.20   3.76    4.08                      1.24
======= ========= =============== =================================== ================== ============= =================== ================= ====== ====== ======= ========================= =================

Both model rows hold at every corner. The equations give the transistors' differential gain within
0.049 dB at each of 3.4, 4.0 and 4.5 GHz, their balance within 0.012 dB, their noise figure within
0.056 dB and their S11 within 0.18 dB (ff_hot), with no fitted factor. The balance condition gm1·R1 =
gm2·R2 holds within 3 to 5% at every corner, with R1 and R2 the tanks' real parts at 4 GHz (165 to 211
ohm with every load), so the trim's reset code lands near the balance. The cancellation condition
gm2·R2 = R1/Rs holds within 4% at ss_cold and misses by 12 to 15% at tt, sf_hot and fs_cold and by 36%
at ff_hot, where gm2 is highest and R1 lowest; M1's noise is then not fully cancelled, and the worst
noise figures lie at ff_hot and sf_hot (section 6). Every one of the 500 draws lies within 0.27 dB after trim, and
no pass ends on code 0 or 63. The model's nominal code equals the transistors' at tt, ff_hot, sf_hot
and fs_cold and lies one step below at ss_cold, where the transistors' passes reach 26 and the model's
25. At the calibration amplitude at OUTP (67 to 73 mV) the detector's slope is 2.9 to 4.1 mV/dB, so
the offset of 1.24 to 1.31 mV sigma is 0.30 to 0.45 dB.

The controller bench stands around the model. ``tests/cases/model_parameters_CORNER.json`` keep each
corner's parameters from that run (``make model-cases``, generated), and each run of the bench has
``model/cases.py`` write into its run folder the model's comparator answers at every code for the first
8 draws, two draws with a clipped pass (an offset raised until one clips, where no draw does) and a draw
whose passes tie (codes 3 and 19, whose product is 63 squared) at each corner, 55 cases with the final
code and cycles that the model expects. The bench checks the controller's trial codes, final code, cycle
count and pins against them, beside its own cases.

The planted fault ``detector_twin_off`` draws detector B's follower 12 um wide against A's 16 um. The
offset's mean moves to -9.7 mV at tt, 28% of the passes end on code 0 or 31 and the yield falls to 95.6%
(``signoff sim ... model --corner tt`` on a patched copy), so row ``yield`` fails. The fault runs with
``signoff run --release`` only, since its row costs five model runs.

16 Level records
================

``make model-records`` runs bench ``records`` (``benches/records.py`` with ``benches/records.sp``) at tt,
ss_cold and ff_hot with the pins held at the code that calibration reached there: by default the six-bit
codes 24, 27 and 24 of the CI run of section 6, which ``CODE_tt=`` and so on override. The records below
were made on the five-bit trim at its codes 11, 13 and 11. One transient for each of 3.4, 4.0
and 4.5 GHz steps a single tone from -45 to 0 dBm of available power, 20 ns a level, and takes each
level's phasors at OUTP, OUTN, VX and RFIN over its last 10 ns, after checking that two 5 ns windows
agree. The model of compression is an odd cubic fitted over -45 to -30 dBm, which gives an IIP3, and the
1 dB compression point is read from the measured gain curve, both against the source's available power.

The step is held to 1 ps, because a 10 ps maximum step let the gain move with level ("sahbal design
failures", section 5.10). At 1 ps the gain at -45 dBm equals the AC's to 0.005 dB. The figures below come
from bench ``records`` at 1 ps on commit d2262c7's benches: tt as three single-tone ``signoff sim`` runs,
ss_cold and ff_hot from ``signoff sim signoff/sahbal.toml records --corner ss_cold,ff_hot -j 2`` on commit
79ba6a7, about 40 minutes beside other runs. At 3.4 GHz the cubic expands (a3 of a1's sign), so its IIP3
says only that the third-order term is small there. sf_hot and fs_cold were not recorded.

======= ======= ==================== ================= ================== =====================
Corner  Tone    Gain at -45 dBm (dB) IIP3, cubic (dBm) P1dB, source (dBm) P1dB at the pin (dBm)
======= ======= ==================== ================= ================== =====================
tt      3.4 GHz 16.58                +11.4 (expands)   -5.2               -7.6
tt      4.0 GHz 18.50                +9.8              -9.4               -11.2
tt      4.5 GHz 17.05                +8.3              -7.3               -9.0
ss_cold 3.4 GHz 15.92                +14.7 (expands)   -6.5               -8.1
ss_cold 4.0 GHz 17.84                +7.4              -9.7               -11.9
ss_cold 4.5 GHz 15.88                +8.3              -7.2
ff_hot  3.4 GHz 17.38                +17.7 (expands)   -4.8               -7.3
ff_hot  4.0 GHz 19.04                +8.8              -9.2               -10.5
ff_hot  4.5 GHz 18.08                +7.7              -7.6
======= ======= ==================== ================= ================== =====================

At 4 GHz at tt the gain stays flat within 0.003 dB up to -25 dBm and then compresses steeply: 0.06 dB at
-15, 0.72 dB at -10 and 3.1 dB at -5 dBm. The worst compression point over the band and corners is
-9.7 dBm of source power at 4 GHz (ss_cold). The cubic's IIP3 of +9.8 dBm at tt lies 1.7 dB above the
two-tone bench's 8.1 dBm (at code 12, section 10). At -30 dBm the cubic moves the gain by only
0.0014 dB, so the two agree as well as a single tone can show. The imbalance after trim at 4 GHz against
the input level, with the calibration code held, is given below.

======= ======= ======= ======= ======= ======= ======= ===========
Corner  -45 dBm -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm Spread (dB)
======= ======= ======= ======= ======= ======= ======= ===========
tt      -0.230  -0.230  -0.231  -0.235  -0.246  -0.281  0.052
ss_cold -0.034  -0.035  -0.036  -0.040  -0.052  -0.089  0.055
ff_hot  -0.240  -0.240  -0.241  -0.243  -0.251  -0.275  0.035
======= ======= ======= ======= ======= ======= ======= ===========

Over -45 to -20 dBm the imbalance moves by at most 0.055 dB, so a code calibrated at -25 dBm holds within
0.3 dB over that range at these corners.

17 Controller
=============

``make flow`` takes ``rtl/sahbal_cal.sv`` through the kit's OpenROAD flow (``flow/run.sh`` with its own
``flow/config.mk`` and ``flow/sahbal_cal.sdc``): 25 MHz on the VDDA cells, CORNERS = slow fast with a hold
margin of 0.2 ns, a 5% derate, each output loaded by the kit gate that it drives in the top level plus
5 fF, ``cmp_clk`` within 3 ns of the falling edge and ``cmp`` arriving 15 ns after it. OpenSTA then times
the routed netlist with one Liberty corner loaded at a time, and gives the power at the typical corner
with the switching activity of a zero-delay simulation of one calibration. The flow's own ``make lvs``
fails as installed and is left out. The bench ``flow`` (``make flow_figures``) prints the figures below
from the flow's own reports. They come from ``make flow-record`` on the six-bit controller with its clock
gate (commit 15b7146), 3 minutes on two cores.

=========================================== ===============================
Figure                                      Value
=========================================== ===============================
Routing violations                          0
Worst slack at slow_1p08V_125C              0.479 ns (hold; setup 1.907 ns)
Worst slack at fast_1p32V_m40C              0.197 ns (hold; setup 2.541 ns)
Power at typ_1p20V_25C over one calibration 111 uW
Power at typ_1p20V_25C after DONE           0.53 uW, clock gated
Cells after synthesis                       944, of which 31 flip-flops and one clock gate
Cell area, die                              9,520 um2, 213.2 by 213.2 um
=========================================== ===============================

The code mean unrolls into comparisons against a product, which make most of the cells ("sahbal design
failures", section 4.3). The clock reaches the flip-flops through the kit's latch-based clock gate
``sg13g2_lgcp_1``, whose enable falls with DONE, so after calibration only the gate's own latch and the
clock tree ahead of it switch. Without the gate, the five-bit controller's report (commit 13e0aef) gave
88.1 uW over one calibration, about 59 uW of it sequential and clock-tree power that went on after DONE. The controller's power is that of its cells from VDDA, which d_cosim cannot give. Bench
``cal`` adds the power after DONE, recorded by ``make flow-record`` in ``flow/power_after_done.txt``, to
the rails' power in its power figure (section 6); the power during the 1.2 us of calibration is not in
that figure.

18 Not met and not checked
==========================

Every binding row of section 6 is met. The points below are missed or were not checked.

- The noise figure stretch row (at most 5 dB at tt) is missed: 5.13 dB at the calibrated code. Three
  resizings of the core are recorded in "sahbal design failures", sections 1.7 to 1.9. M2 still gives
  1.47 of F - 1 = 2.26 at 3.4 GHz. The row gates nothing.
- The detector path misses three of the plan's own budgets, which are no rows of the specification:
  the offset's sigma in dB at 45 mV (1.06 dB at ff_hot and 1.04 dB at sf_hot against 0.8 dB; the trim
  range on either side of the calibrated code is not measured), the slope at 45 mV (1.22 to 1.85 mV/dB
  against 2.5) and the load (31.1 to 33.2 fF with the detectors on against 30 fF, and a step of 1.7 to
  2.5 fF at done against none). At the calibration tone's own amplitude (67 to 73 mV at OUTP) the slope
  is 2.9 to 4.1 mV/dB, and the model keeps every one of its 500 draws within 0.27 dB after trim at every
  corner.
- Noise is from .noise at the calibrated code with the detectors off. ngspice has no periodic noise
  analysis, so the comparator's noise during calibration is neither simulated nor in the model.
- The model takes the detector pair's offset at DC. The swap switches' mismatch at 4 GHz, which differs
  between the passes, is not in it.
- Only the LNA core, the trim array and the decoupling capacitor are drawn. Antenna rules, wire
  resistance and the coils are not extracted, and the top level's routes to the coils are estimated.
- The controller's LVS was not run, because the flow's own LVS step fails as installed.
- No phase-balance trim is built. The specification leaves it for later.

