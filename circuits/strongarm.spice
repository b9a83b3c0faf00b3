* ==============================================================================
* strongarm.spice    two-stage preamplifier, StrongARM latch, NAND SR latch
* ==============================================================================

.subckt strongarm inp inn clk q pb vdda vss

* ------------------------------------------------------------------------------
* Preamplifier, first stage
* ------------------------------------------------------------------------------
* The detector outputs are held by 0.3 pF charged at 1.6 uA, which cannot take
* the kickback of a latch pair that switches on and off every clock, so two
* steady PMOS stages buffer them and give the latch a gain near 25. Both
* tails are pb units, so in the top level gm follows the bias cell's rppd and
* the gain and common mode of each stage hold over corners. The preamplifier
* draws its current while clk is stopped.
* three pb units, 6 uA. More current raises the input capacitance at ss_cold
* above the earlier comparator's, and the detector then settles slower.
xmt1    tail1  pbl    vdda   vdda   sg13_lv_pmos  w=6u   l=1u    ng=3
* 16 um2 each sets most of the offset, 0.8 mV of about 0.9 mV sigma, and
* most of the detector load. Keep both as they are.
xm1     mid1   inp    tail1  tail1  sg13_lv_pmos  w=16u  l=1u    ng=4
xm2     mid2   inn    tail1  tail1  sg13_lv_pmos  w=16u  l=1u    ng=4
* 73 kohm, gain near 4.4 and common mode near 0.22 V
xr1     mid1   vss    vss    rppd   w=0.5u l=144u
xr2     mid2   vss    vss    rppd   w=0.5u l=144u

* ------------------------------------------------------------------------------
* Preamplifier, second stage
* ------------------------------------------------------------------------------
* two pb units, 4 uA
xmt2    tail2  pbl    vdda   vdda   sg13_lv_pmos  w=4u   l=1u    ng=2
* 5.6 um2, divided by the first stage's gain. A larger gate slows mid1 and
* mid2 past the comparator deck's 9 ns between input reversal and clock.
xm3     pa1    mid1   tail2  tail2  sg13_lv_pmos  w=8u   l=0.7u  ng=2
xm4     pa2    mid2   tail2  tail2  sg13_lv_pmos  w=8u   l=0.7u  ng=2
* 150 kohm, gain near 6 and common mode near 0.3 V for the latch inputs
xr3     pa1    vss    vss    rppd   w=0.5u l=288u
xr4     pa2    vss    vss    rppd   w=0.5u l=288u

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
xmck    clkb   clk    vdda   vdda   sg13_lv_pmos  w=2u   l=0.13u ng=1
xnck    clkb   clk    vss    vss    sg13_lv_nmos  w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* A weak tail lets the input pair integrate longer before the cross-coupled
* pairs regenerate, so their offset is divided by more gain. The decision
* takes 2.6 ns at ss_cold in place of 1.5 ns.
xml     ltail  clkb   vdda   vdda   sg13_lv_pmos  w=1u   l=0.3u  ng=1
* inp > inn raises pa1 and lowers pa2, so x2 and a2 rise first and set q.
* The input pair is twice as wide as the cross-coupled PMOS, which
* raises the gain ahead of regeneration.
xm5     x1     pa1    ltail  vdda   sg13_lv_pmos  w=4u   l=0.3u  ng=1
xm6     x2     pa2    ltail  vdda   sg13_lv_pmos  w=4u   l=0.3u  ng=1
xm7     a1     a2     x1     vdda   sg13_lv_pmos  w=2u   l=0.3u  ng=1
xm8     a2     a1     x2     vdda   sg13_lv_pmos  w=2u   l=0.3u  ng=1
* 1 um2. At 1u/0.3u this pair set most of the latch's offset at ff_hot.
xn7     a1     a2     vss    vss    sg13_lv_nmos  w=2u   l=0.5u  ng=1
xn8     a2     a1     vss    vss    sg13_lv_nmos  w=2u   l=0.5u  ng=1

* discharge to vss while clk is low, the tail too, so that no node of the
* latch is left to leakage
xnr1    a1     clkb   vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1
xnr2    a2     clkb   vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1
xnr3    x1     clkb   vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1
xnr4    x2     clkb   vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1
xnr5    ltail  clkb   vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
xmi1    s1b    a1     vdda   vdda   sg13_lv_pmos  w=1u   l=0.13u ng=1
xni1    s1b    a1     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1
xmi2    s2b    a2     vdda   vdda   sg13_lv_pmos  w=1u   l=0.13u ng=1
xni2    s2b    a2     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------
* clk low clears q. Holding through the reset phase would leave the latch
* with two DC states and a metastable third. The controller reads q while clk
* is still high.
* q  = nand(s2b, qb)
xmq1    q      s2b    vdda   vdda   sg13_lv_pmos  w=1u   l=0.13u ng=1
xmq2    q      qb     vdda   vdda   sg13_lv_pmos  w=1u   l=0.13u ng=1
xnq1    q      s2b    nq     vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
xnq2    nq     qb     vss    vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
* qb = nand(s1b, q, clk)
xmb1    qb     s1b    vdda   vdda   sg13_lv_pmos  w=1u   l=0.13u ng=1
xmb2    qb     q      vdda   vdda   sg13_lv_pmos  w=1u   l=0.13u ng=1
xmb3    qb     clk    vdda   vdda   sg13_lv_pmos  w=1u   l=0.13u ng=1
xnb1    qb     s1b    nqb    vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
xnb2    nqb    q      nqc    vss    sg13_lv_nmos  w=1u   l=0.13u ng=1
xnb3    nqc    clk    vss    vss    sg13_lv_nmos  w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* pb is the bias cell's own gate line and sets irep. tail1 follows the input
* common mode, which steps by about 0.3 V when the detectors turn on, and the
* tails' overlap passed that to pb and on to VX. The tails hang on a local
* copy pbl behind 400 kohm and 1 pF, 400 ns.
xrpb    pb     pbl    vdda   rppd      w=0.5u l=768u
xcpb    pbl    vdda   cap_cmim  w=25.8u l=25.8u

.ends strongarm
