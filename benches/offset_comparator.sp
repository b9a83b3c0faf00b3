sahbal comparator offset by bisection, one mismatch sample
* ==============================================================================
* offset_comparator.sp    comparator offset by bisection
* ==============================================================================

.param common = 0.33
.param span   = 40m
.csparam common_c = {common}
.csparam span_c   = {span}
.csparam vdda_c   = {vdda}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VDDA    vdda     0        dc {vdda}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* the top level's own bias core, drawn with its own mismatch in each sample
XBIAS   vdda     0        nb pb  bias_core

* ------------------------------------------------------------------------------
* Comparator under bisection
* ------------------------------------------------------------------------------
* Clocked through a kit buffer, inputs at the detectors' common mode with the
* tone on. The run starts from the operating point, so 10 ns ahead of the
* edge is enough; the decision takes under 3 ns.
VCLK    clk_src  0        pwl(0 0 10n 0 11n {vdda})
XBCLK   clk      clk_src  vdda 0 sg13g2_buf_1
* 1 ohm behind each input source: with an ideal source straight on the
* preamplifier's gate, ss_cold seed 8 of the model stopped one step's
* transient at 6 fs with a time step too small on the source's branch.
VINP    inps     0        dc {common}
VINN    inns     0        dc {common}
RINP    inps     inp      1
RINN    inns     inn      1
XCMP    inp inn clk q pb vdda 0 strongarm
XLOADB  qb       q        vdda 0 sg13g2_inv_1

.control
* q high means inp - inn lies above the comparator's offset. The bounds are
* kept as variables, since a vector dies with the plot that each transient
* replaces. A step whose measure fails leaves decision at -1 and is counted.
let bound = -span_c
set lower  = "$&bound"
let bound = span_c
set upper = "$&bound"
set missed = 0
repeat 14
  let middle = ($lower + $upper)/2
  set centre = "$&middle"
  alter vinp dc = common_c + $centre/2
  alter vinn dc = common_c - $centre/2
  tran 20p 20n 0 20p
  let decision = -1
  meas tran decision find v(q) at=19n
  if decision < 0
    let count = $missed + 1
    set missed = "$&count"
  end
  if decision > 0.5*vdda_c
    set upper = "$centre"
  else
    set lower = "$centre"
  end
end
let comparator_offset_mv = ($lower + $upper)/2*1000
let bracket_mv = ($upper - $lower)*1000
let missed_steps = $missed
print comparator_offset_mv bracket_mv missed_steps
.endc
.end
