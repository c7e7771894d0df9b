divotpa bias loop step response
.include benches/fixture.spice

VRF rfsrc 0 0
VSUP vsup 0 {vdd}

* PD released at 10 ns, IBIAS raised by 5% at 150 ns
VPD pdsrc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
ISTEP 0 ibias pwl(0 0 150n 0 150.1n {0.05*ibias})

.control
* VB by its name in the extracted core, where pa_bias's nets are flattened to xbias_NET
save v(xdut.xcore.xbias_vb) v(ibias)
tran 20p 250n 0 20p
let vb = v(xdut.xcore.xbias_vb)

* Start every result at a sentinel, because a failed meas leaves the old value. A figure
* whose measure failed is not printed, so the run fails.
let before = -1e30
let after = -1e30
let peak = -1e30
let rise = -1e30

* find the levels and the peak
meas tran before avg vb from=130n to=150n
meas tran after avg vb from=230n to=250n
meas tran peak max vb from=150n to=250n
if before > -1e29 & after > -1e29 & peak > -1e29
  let step_mv = 1e3 * (after - before)
  let overshoot = 100 * (peak - after) / (after - before)
  let level = before + 0.98 * (after - before)
  echo "vb_step_mv = $&step_mv"
  echo "bias_overshoot_pct = $&overshoot"
  meas tran rise when vb=$&level rise=1 from=150.1n
else
  echo "vb levels not measured"
end

* time the rise to 98%
if rise > -1e29
  let rise_ns = 1e9 * (rise - 150.1e-9)
  echo "bias_rise_ns = $&rise_ns"
else
  echo "bias_rise_ns not measured"
end
.endc
.end
