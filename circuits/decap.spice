* ==============================================================================
* decap.spice    shared-node decoupling capacitor, 15 pF
* ==============================================================================

.subckt decap vx vss
* four 3.75 pF units, 50 um square
XC1     vx  vss  cap_cmim w=50u l=50u
XC2     vx  vss  cap_cmim w=50u l=50u
XC3     vx  vss  cap_cmim w=50u l=50u
XC4     vx  vss  cap_cmim w=50u l=50u
.ends decap
