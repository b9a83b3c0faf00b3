bias block: sink current, unit copies, supply current and start-up
* ==============================================================================
* bias.sp    constant-gm cell into the signal path, and its start-up
* ==============================================================================

.param tdda=0 tddl=0 tramp=1u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda  vdda  0 dc {vdda} pwl(0 0 {tdda+10n} 0 {tdda+10n+tramp} {vdda})
vddl  vddl  0 dc {vdd}  pwl(0 0 {tddl+10n} 0 {tddl+10n+tramp} {vdd})
vddo  vddo  0 dc {vdda} pwl(0 0 {tdda+10n} 0 {tdda+10n+tramp} {vdda})
vunit vunit 0 {vdda}

* ------------------------------------------------------------------------------
* Bias cell into the signal path's replica, servo closed
* ------------------------------------------------------------------------------
* irep loads the replica, M1's gate and its 4 pF as in the top level, with the
* trim at the reset code and the RF input terminated.
.include ../../circuits/sahbal.spice
xbias vdda 0 irep nb pb bias
vsink irepn irep 0
xrf   rfin outp outn vx vg2 irepn tf t0 t1 t2 t3 t4 vddl 0 sahbal_rf
xvref vddl 0 vref vref
xota  vx vref vg2 pb vddo 0 ota
rs    rfin 0  50
cpad  rfin 0  100f
vtf   tf   0  0
vt0   t0   0  0
vt1   t1   0  0
vt2   t2   0  {vdda}
vt3   t3   0  {vdda}
vt4   t4   0  0

* forcing source for the sink's compliance, open until altered
vforce force 0 0.12
rforce force irepn 1e12

* unit copies at mid-rail
xpu  dpu pb vunit vunit sg13_lv_pmos w=2u l=1u ng=1
vpu  dpu mid 0
xnu  dnu nb 0 0 sg13_lv_nmos w=2u l=8u ng=1
vnu  mid dnu 0
vmid mid 0 {vdda/2}

.control
* operating point with the signal path
op
let irep_ua = i(vsink)*1e6
let pb_unit_ua = i(vpu)*1e6
let nb_unit_ua = i(vnu)*1e6
let idd_bias_ua = -i(vdda)*1e6
let irep_v = v(irepn)
let kick_mv = v(xbias.xcore.kick)*1e3
let idd_lna_ma = -i(vddl)*1e3
print irep_ua pb_unit_ua nb_unit_ua idd_bias_ua irep_v kick_mv idd_lna_ma
let vdda_v = v(vdda)*0.9
let vddl_v = v(vddl)*0.9
set vdda90 = $&vdda_v
set vddl90 = $&vddl_v

* irep node forced to 0.12 V and 0.4 V
alter rforce 1m
op
let irep_low_ua = i(vsink)*1e6
print irep_low_ua
set irep_low_s = $&irep_low_ua
alter vforce 0.4
op
let irep_high_ua = i(vsink)*1e6
let irep_low_err_pct = ($irep_low_s/irep_high_ua-1)*100
print irep_high_ua irep_low_err_pct
alter rforce 1e12

* ------------------------------------------------------------------------------
* Start-up from 0 V
* ------------------------------------------------------------------------------
* settle: from the later rail reaching 90 % until irep stays within 2 % of
* its final value, zero if it settled before that rail did

* both rails on a 1 us ramp
tran 10n 20u
let ifinal = i(vsink)[length(i(vsink))-1]
let err = abs(i(vsink)-ifinal)/abs(ifinal)
meas tran t90 when v(vdda)=$vdda90 rise=1
meas tran tin when err=0.02 cross=last
let settle_us = (tin-t90+abs(tin-t90))*0.5e6
print settle_us

* vdda first, vddl 5 us later
alterparam tddl=5u
reset
tran 10n 25u
let ifinal = i(vsink)[length(i(vsink))-1]
let err = abs(i(vsink)-ifinal)/abs(ifinal)
meas tran t90 when v(vddl)=$vddl90 rise=1
meas tran tin when err=0.02 cross=last
let settle_vdda_first_us = (tin-t90+abs(tin-t90))*0.5e6
print settle_vdda_first_us

* vddl first, vdda 5 us later
alterparam tddl=0
alterparam tdda=5u
reset
tran 10n 25u
let ifinal = i(vsink)[length(i(vsink))-1]
let err = abs(i(vsink)-ifinal)/abs(ifinal)
meas tran t90 when v(vdda)=$vdda90 rise=1
meas tran tin when err=0.02 cross=last
let settle_vddl_first_us = (tin-t90+abs(tin-t90))*0.5e6
print settle_vddl_first_us

* 100 us ramps, vdda first then vddl first
alterparam tramp=100u
alterparam tdda=0
alterparam tddl=50u
reset
tran 20n 170u
let ifinal = i(vsink)[length(i(vsink))-1]
let err = abs(i(vsink)-ifinal)/abs(ifinal)
meas tran t90 when v(vddl)=$vddl90 rise=1
meas tran tin when err=0.02 cross=last
let settle_slow_vdda_first_us = (tin-t90+abs(tin-t90))*0.5e6
print settle_slow_vdda_first_us

alterparam tdda=50u
alterparam tddl=0
reset
tran 20n 170u
let ifinal = i(vsink)[length(i(vsink))-1]
let err = abs(i(vsink)-ifinal)/abs(ifinal)
meas tran t90 when v(vdda)=$vdda90 rise=1
meas tran tin when err=0.02 cross=last
let settle_slow_vddl_first_us = (tin-t90+abs(tin-t90))*0.5e6
print settle_slow_vddl_first_us
.endc
.end
