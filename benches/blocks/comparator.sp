comparator: decision time for 1 mV across the input common mode
* ==============================================================================
* comparator.sp    StrongARM decision time and input range
* ==============================================================================

.include ../../circuits/bias.spice

.param cm1 = 0.1
.param cm2 = 0.32
.param cm3 = 0.6

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vdda    vdda_buf 0      {vdda}
vcmp    vdda_cmp 0      {vdda}
vclk    clkin    0      pulse(0 {vdda} 20n 1n 1n 19n 40n)
xbclk   clk      clkin  vdda_buf 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* the top level's own bias core, on the buffers' rail, so that idd_cmp_ua is
* the comparators' own
xbias   vdda_buf 0      nb pb bias_core

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* 1 mV either way, changed while clk is low, so q toggles each cycle
vdiff   dp       0      pulse(-1m 1m 10n 1n 1n 39n 80n)
rdiff   dp       0      1meg
bp1     inp1     0      v = ({cm1}) + v(dp)/2
bn1     inn1     0      v = ({cm1}) - v(dp)/2
bp2     inp2     0      v = ({cm2}) + v(dp)/2
bn2     inn2     0      v = ({cm2}) - v(dp)/2
bp3     inp3     0      v = ({cm3}) + v(dp)/2
bn3     inn3     0      v = ({cm3}) - v(dp)/2

* ------------------------------------------------------------------------------
* Comparators, each read by a kit buffer
* ------------------------------------------------------------------------------
xcmp1   inp1 inn1 clk q1 pb vdda_cmp 0 strongarm
xcmp2   inp2 inn2 clk q2 pb vdda_cmp 0 strongarm
xcmp3   inp3 inn3 clk q3 pb vdda_cmp 0 strongarm
xbq1    qb1      q1     vdda_buf 0 sg13g2_buf_1
xbq2    qb2      q2     vdda_buf 0 sg13g2_buf_1
xbq3    qb3      q3     vdda_buf 0 sg13g2_buf_1

.control
tran 10p 400n 0 20p

* clk rises at 180 ns with +1 mV and at 220 ns with -1 mV. q is cleared while
* clk is low, so the -1 mV decision is timed at the latch's other side (s1b)
* and q must stay low through it.
let vmid = 0.5*vdda_buf[0]
foreach k 1 2 3
  meas tran rise{$k} trig v(clk) val=vmid rise=5 targ v(q{$k}) val=vmid rise=1 td=175n
  meas tran fall{$k} trig v(clk) val=vmid rise=6 targ v(xcmp{$k}.s1b) val=vmid fall=1 td=215n
  meas tran qlow{$k} max v(q{$k}) from=222n to=238n
end
let decide_ns = max(max(max(rise1, fall1), max(rise2, fall2)), max(rise3, fall3))*1e9
let q_low_max_v = max(max(qlow1, qlow2), qlow3)
meas tran icmp avg i(vcmp) from=200n to=360n
let idd_cmp_ua = -icmp/3*1e6
print decide_ns q_low_max_v idd_cmp_ua
.endc

.end
