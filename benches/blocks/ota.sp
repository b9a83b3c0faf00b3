ota block: transconductance, gain, unity-gain frequency, slew and current
* ==============================================================================
* ota.sp    servo amplifier into the signal path, open loop
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and signal path
* ------------------------------------------------------------------------------
* The OTA drives M2's gate through Rb and Cc in the signal path, and irep loads
* the replica and M1's gate. VX is held at half the rail by a source, so the
* core keeps its operating point while the loop is open.
vddab vddab 0 {vdda}
vddao vddao 0 {vdda}
vddl  vddl  0 {vdd}
vvx   vx    0 {vdd/2}
.include ../../circuits/sahbal.spice
xbias vddab 0 irep nb pb bias
xrf   rfin outp outn vx out irep tf t0 t1 t2 t3 t4 vddl 0 sahbal_rf
xvref vddl 0 vr vref
rs    rfin 0  50
cpad  rfin 0  100f
vtf   tf   0  0
vt0   t0   0  0
vt1   t1   0  0
vt2   t2   0  {vdda}
vt3   t3   0  {vdda}
vt4   t4   0  0

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
* inp stands for the shared node, so it is driven from a low source resistance
vinp  inpa 0    dc {vdd/2} ac 1
vstep inpb inpa dc 0 pulse(-0.4 0.4 5u 10n 10n 20u 40u)
rinp  inpb inp  1k
xota  inp vr out pb vddao 0 ota

* output force for the transconductance, open until altered
vforce force 0 0.45
rforce force out 1e12

.control
* input that puts out at mid-swing
dc vinp 0.3 0.5 0.2m
meas dc vtrip when v(out)=0.45
let vtrip_v = vtrip
set vtrip_s = $&vtrip_v
alter vinp dc = $vtrip_s
op
let idd_ota_ua = -i(vddao)*1e6
let offset_mv = (v(inp)-v(vr))*1e3
let out_dc = v(out)
print idd_ota_ua offset_mv out_dc

* open-loop gain and unity-gain frequency with Cf
ac dec 20 1 100meg
let gain = abs(v(out))
meas ac dc_gain_db find vdb(out) at=10
meas ac ugf_hz when gain=1 fall=1

* transconductance into a held output
alter rforce 1m
ac lin 1 1k 1k
let gm_us = abs(i(vforce))*1e6
print gm_us
alter rforce 1e12

* slew of out for an input step of 0.8 V each way, about the start-up error
alter vinp dc = $vtrip_s
tran 20n 45u
meas tran trise1 when v(out)=0.35 rise=1
meas tran trise2 when v(out)=0.60 rise=1
meas tran tfall1 when v(out)=0.60 fall=1
meas tran tfall2 when v(out)=0.35 fall=1
let slew_up = 0.25/(trise2-trise1)*1e-6
let slew_down = 0.25/(tfall2-tfall1)*1e-6
let slew_v_per_us = slew_up*(slew_up lt slew_down) + slew_down*(slew_up ge slew_down)
meas tran out_max max v(out)
meas tran out_min min v(out)
print slew_up slew_down slew_v_per_us
.endc
.end
