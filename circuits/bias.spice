* ==============================================================================
* bias.spice    constant-gm reference with start-up and mirrors
* ==============================================================================

.subckt bias vdda vss irep nb pb

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* The NMOS pair runs at equal drain voltage behind self-biased cascodes,
* because the lv NMOS output conductance alone moves the current by 10 % for
* 10 % of vdda. pb and nb are the core's own gates.
xpa    pb   pb  vdda vdda sg13_lv_pmos w=8u  l=1u   ng=4  $ four pb units, 8 uA
xpb    vc   pb  sdeg sdeg sg13_lv_pmos w=32u l=1u   ng=16 $ K = 4, body on source
xrdeg  vdda sdeg vss      rppd w=0.5u l=11.4u b=1         $ 12 k, trimmed for 50 uA irep
xrsb   vc   nb   vss      rppd w=0.5u l=10u   b=3         $ 21 k, holds da and db near 0.2 V
xnca   pb   vc  da   vss  sg13_lv_nmos w=8u  l=0.5u ng=2  $ wide and short for a low VGS
xncb   nb   vc  db   vss  sg13_lv_nmos w=8u  l=0.5u ng=2
xna    da   nb  vss  vss  sg13_lv_nmos w=5u  l=1u   ng=5  $ five nb units, 2 uA each at 0.6 V
xnb    db   nb  vss  vss  sg13_lv_nmos w=5u  l=1u   ng=5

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

* ------------------------------------------------------------------------------
* irep sink
* ------------------------------------------------------------------------------
* The amplifier holds the reference drain rd at the irep node, so xsink copies
* xref at equal VDS and keeps its current down to 0.12 V. A plain mirror loses
* 12 to 20 % there to triode and DIBL, even at L = 8 um.
xpref  rd   pb  vdda vdda sg13_lv_pmos w=4u   l=1u ng=2   $ two pb units, 4 uA
xref   rd   g   vss  vss  sg13_lv_nmos w=8u   l=1u ng=2
xsink  irep g   vss  vss  sg13_lv_nmos w=100u l=1u ng=25  $ 12.5 times xref

* error amplifier
xatail at   pb   vdda vdda sg13_lv_pmos w=2u l=1u ng=1    $ one pb unit
xain   ad   rd   at   at   sg13_lv_pmos w=4u l=1u ng=1    $ PMOS pair for inputs down to 0 V
xaip   g    irep at   at   sg13_lv_pmos w=4u l=1u ng=1
xald   ad   ad   vss  vss  sg13_lv_nmos w=1u l=2u ng=1
xalo   g    ad   vss  vss  sg13_lv_nmos w=1u l=2u ng=1

* Miller compensation across xref, nulling resistor near 1/gm of xref
xcc    g    cz   cap_cmim w=40u l=40u                     $ 2.4 pF
xrz    cz   rd   vss      rppd w=0.5u l=10u b=3           $ 21 k

.ends bias
