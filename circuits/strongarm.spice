* ==============================================================================
* strongarm.spice    preamplified StrongARM comparator with NAND SR latch
* ==============================================================================

.subckt strongarm inp inn clk q vdda vss

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* The detector outputs are held by 0.2 pF charged at 1 uA, which cannot take
* the kickback of a latch pair that switches on and off every clock. A
* preamplifier with a steady PMOS pair, whose channel charge stays constant,
* buffers them. It has no bias port, so a long PMOS with its gate on vss sets
* about 7 uA, and it draws that current while clk is stopped.
xmt     tail   vss    vdda   vdda   sg13_lv_pmos  w=1u   l=3.5u  ng=1
* 16 um2 each for offset; PMOS because the inputs sit at 0.2 to 0.4 V
xm1     pa1    inp    tail   tail   sg13_lv_pmos  w=16u  l=1u    ng=4
xm2     pa2    inn    tail   tail   sg13_lv_pmos  w=16u  l=1u    ng=4
* 73 kohm loads, gain near 4 and output common mode near 0.27 V
xr1     pa1    vss    vss    rppd   w=0.5u l=144u
xr2     pa2    vss    vss    rppd   w=0.5u l=144u
* slows the latch kickback on the preamplifier outputs
xc1     pa1    vss    cap_cmim  w=8u l=8u
xc2     pa2    vss    cap_cmim  w=8u l=8u

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
xmck    clkb   clk    vdda   vdda   sg13_lv_pmos  w=2u   l=0.13u ng=1
xnck    clkb   clk    vss    vss    sg13_lv_nmos  w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
xml     ltail  clkb   vdda   vdda   sg13_lv_pmos  w=4u   l=0.13u ng=2
* inp > inn lowers pa1, so x2 and a2 rise first and set q
xm3     x1     pa2    ltail  vdda   sg13_lv_pmos  w=2u   l=0.3u  ng=1
xm4     x2     pa1    ltail  vdda   sg13_lv_pmos  w=2u   l=0.3u  ng=1
xm5     a1     a2     x1     vdda   sg13_lv_pmos  w=2u   l=0.3u  ng=1
xm6     a2     a1     x2     vdda   sg13_lv_pmos  w=2u   l=0.3u  ng=1
xn5     a1     a2     vss    vss    sg13_lv_nmos  w=1u   l=0.3u  ng=1
xn6     a2     a1     vss    vss    sg13_lv_nmos  w=1u   l=0.3u  ng=1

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

.ends strongarm
