* ==============================================================================
* bias.spice    constant-gm reference with start-up and irep sink
* ==============================================================================
* bias_core and irep_sink are separate so that the irep loop bench can open
* the sink's feedback at its amplifier's gates.

.subckt bias vdda vss irep nb pb
xcore  vdda vss nb pb               bias_core
xsink  vdda vss pb irep rd irep rd  irep_sink
.ends bias

.subckt bias_core vdda vss nb pb

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* The NMOS pair runs at equal drain voltage behind self-biased cascodes,
* because the lv NMOS output conductance alone moves the current by 10 % for
* 10 % of vdda. A mirror error reaches the current about twice over in this
* loop, so the NMOS pair is long and large, and K = 8 rather than 4 lowers
* that gain. pb and nb are the core's own gates.
xpa    pb   pb  vdda vdda sg13_lv_pmos w=8u  l=1u   ng=4  $ four pb units, 8 uA
xpb    vc   pb  sdeg sdeg sg13_lv_pmos w=64u l=1u   ng=32 $ K = 8, body on source
xrdeg  vdda sdeg vss      rppd w=1u l=34.4u b=1         $ 18 k, 43 uA irep and 1.44 mA in VDDL at tt
xrsb   vc   nb   vss      rppd w=0.5u l=10u   b=3         $ 21 k, keeps xna and xnb saturated at ss_cold
xnca   pb   vc  da   vss  sg13_lv_nmos w=8u  l=0.5u ng=2  $ wide and short for a low VGS
xncb   nb   vc  db   vss  sg13_lv_nmos w=8u  l=0.5u ng=2
xna    da   nb  vss  vss  sg13_lv_nmos w=8u  l=8u   ng=4  $ four nb units, 2 uA each
xnb    db   nb  vss  vss  sg13_lv_nmos w=8u  l=8u   ng=4

* gate decoupling
xcpb   pb   vdda cap_cmim w=20u l=20u                     $ 0.6 pF
xcnb   nb   vss  cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up never turns off, so it is a 0.15 uA sliver of a device.
xsu_up  kick vss  vdda vdda sg13_lv_pmos w=0.15u l=40u ng=1
xsu_dn  kick nb   vss  vss  sg13_lv_nmos w=1u    l=1u  ng=1 $ outpulls xsu_up once nb is up
xsu_inj pb   kick vss  vss  sg13_lv_nmos w=1u    l=1u  ng=1

.ends bias_core

.subckt irep_sink vdda vss pb out ref out_sense ref_sense

* ------------------------------------------------------------------------------
* Reference and sink
* ------------------------------------------------------------------------------
* The amplifier holds the reference drain at the out node, so xsink copies
* xref at equal VDS and keeps its current down to 0.12 V. A plain mirror loses
* 12 to 20 % there to triode and DIBL, even at L = 8 um.
xpref  ref  pb  vdda vdda sg13_lv_pmos w=8u   l=1u ng=4   $ four pb units, 8 uA
xref   ref  g   vss  vss  sg13_lv_nmos w=8u   l=4u ng=4   $ long, for gm/Id near 11 and a small VT error
xsink  out  g   vss  vss  sg13_lv_nmos w=50u  l=4u ng=25  $ 6.25 times xref

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
xatail at   pb        vdda vdda sg13_lv_pmos w=2u l=1u ng=1  $ one pb unit
xain   ad   ref_sense at   at   sg13_lv_pmos w=8u l=2u ng=1  $ PMOS pair for inputs down to 0 V
xaip   g    out_sense at   at   sg13_lv_pmos w=8u l=2u ng=1
xald   ad   ad        vss  vss  sg13_lv_nmos w=2u l=4u ng=1
xalo   g    ad        vss  vss  sg13_lv_nmos w=2u l=4u ng=1

* Miller compensation across xref, nulling resistor about 2/gm of xref
xcc    g    cz   cap_cmim w=40u l=40u                     $ 2.4 pF
xrz    cz   ref  vss      rppd w=0.5u l=10u b=3           $ 21 k

.ends irep_sink
