Clamp testbench
.include cells/pa_clamp.spice
.options method=gear reltol=1e-4

* feed the supply and drive PD
Vdd vdd 0 {vdd}
* Three wakes, then a slow ramp up and down for the PD input's thresholds
Vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0
+ 480n 0 580n {vdd} 620n {vdd} 720n 0)
Rpd pdsrc pd 100

* load the block
X1 pd gct en fc vdd 0 pa_clamp
Cen en 0 50f

* load FC as pa_bias does: the bypass dummy's gate, the FCB inverter and 35 fF of
* extracted wiring
XLBD gb fc gb vdd sg13_lv_pmos w=50u l=0.13u ng=10
VGB gb 0 0.75
XLF1 fcb fc 0 0 sg13_lv_nmos w=2u l=0.13u
XLF2 fcb fc vdd vdd sg13_lv_pmos w=0.3u l=1u
Cfc fc 0 35f
Cgct gct 0 6p

* Hold GCT at 0.9 V through 1 kohm while PD is low, as the bias does, and let go of it when PD
* rises, so that the clamp alone discharges the 6 pF.
Bbias 0 gct i = (0.9 - v(gct)) / 1k * (1 - v(pdsrc) / v(vdd))

.control

* run three wakes, the last after a 20 ns power-down, then the ramps
save v(pd) v(pdsrc) v(en) v(fc) v(gct) v(vdd) i(vdd)
tran 10p 760n

* set thresholds from the supply
let vsup = v(vdd)[0]
let vmid = 0.5 * vsup
let vhi = 0.9 * vsup
let vlo = 0.1 * vsup

* Start every result at a sentinel, because a failed meas leaves the old value. A figure
* whose measure failed is not printed, so the run fails.
let en_delay = -1e30
let fc_rise = -1e30
let fc_end = -1e30
let fc_fall = -1e30
let fc_end2 = -1e30
let fc_end3 = -1e30
let clamp = -1e30
let gct_start = -1e30
let fc_idle_pd = -1e30
let fc_idle_on = -1e30
let en_on = -1e30
let en_pd = -1e30
let idd_on = -1e30
let idd_pd = -1e30
let pd_up = -1e30
let pd_down = -1e30

* time the wake edges
meas tran en_delay trig v(pd) val=$&vmid fall=1 targ v(en) val=$&vmid rise=1
meas tran fc_rise trig v(fc) val=$&vlo rise=1 targ v(fc) val=$&vhi rise=1
meas tran fc_end trig v(pd) val=$&vmid fall=1 targ v(fc) val=$&vmid fall=1
meas tran fc_fall trig v(fc) val=$&vhi fall=1 targ v(fc) val=$&vlo fall=1
meas tran fc_end2 trig v(pd) val=$&vmid fall=2 targ v(fc) val=$&vmid fall=2
meas tran fc_end3 trig v(pd) val=$&vmid fall=3 targ v(fc) val=$&vmid fall=3

* time the clamp
meas tran gct_start find v(gct) at=199n
meas tran clamp trig v(pd) val=$&vmid rise=1 targ v(gct) val=0.05 fall=1

* find the PD levels at which EN switches on the ramps
meas tran pd_up find v(pd) when v(en)=$&vmid fall=1 from=480n
meas tran pd_down find v(pd) when v(en)=$&vmid rise=1 from=620n

* check levels and currents when quiet
meas tran fc_idle_on max v(fc) from=60n to=199n
meas tran fc_idle_pd max v(fc) from=199n to=299n
meas tran en_on min v(en) from=60n to=199n
meas tran en_pd max v(en) from=210n to=299n
meas tran idd_on avg i(vdd) from=120n to=195n
meas tran idd_pd avg i(vdd) from=250n to=295n

* print the figures
if en_delay > -1e29
  let en_delay_ns = en_delay * 1e9
  echo "en_delay_ns = $&en_delay_ns"
else
  echo "en_delay_ns not measured"
end
if fc_rise > -1e29
  let fc_rise_ns = fc_rise * 1e9
  echo "fc_rise_ns = $&fc_rise_ns"
else
  echo "fc_rise_ns not measured"
end
if fc_end > -1e29
  let fc_end_ns = fc_end * 1e9
  echo "fc_end_ns = $&fc_end_ns"
else
  echo "fc_end_ns not measured"
end
if fc_fall > -1e29
  let fc_fall_ns = fc_fall * 1e9
  echo "fc_fall_ns = $&fc_fall_ns"
else
  echo "fc_fall_ns not measured"
end
if fc_end2 > -1e29
  let fc_end2_ns = fc_end2 * 1e9
  echo "fc_end2_ns = $&fc_end2_ns"
else
  echo "fc_end2_ns not measured"
end
if fc_end3 > -1e29
  let fc_end3_ns = fc_end3 * 1e9
  echo "fc_end3_ns = $&fc_end3_ns"
else
  echo "fc_end3_ns not measured"
end
if gct_start > -1e29
  let gct_start_v = gct_start
  echo "gct_start_v = $&gct_start_v"
else
  echo "gct_start_v not measured"
end
if clamp > -1e29
  let clamp_ns = clamp * 1e9
  echo "clamp_ns = $&clamp_ns"
else
  echo "clamp_ns not measured"
end
if fc_idle_on > -1e29
  let fc_idle_on_v = fc_idle_on
  echo "fc_idle_on_v = $&fc_idle_on_v"
else
  echo "fc_idle_on_v not measured"
end
if fc_idle_pd > -1e29
  let fc_idle_pd_v = fc_idle_pd
  echo "fc_idle_pd_v = $&fc_idle_pd_v"
else
  echo "fc_idle_pd_v not measured"
end
if en_on > -1e29
  let en_on_v = en_on
  echo "en_on_v = $&en_on_v"
else
  echo "en_on_v not measured"
end
if en_pd > -1e29
  let en_pd_v = en_pd
  echo "en_pd_v = $&en_pd_v"
else
  echo "en_pd_v not measured"
end
if idd_on > -1e29
  let idd_on_ua = -idd_on * 1e6
  echo "idd_on_ua = $&idd_on_ua"
else
  echo "idd_on_ua not measured"
end
if idd_pd > -1e29
  let idd_pd_ua = -idd_pd * 1e6
  echo "idd_pd_ua = $&idd_pd_ua"
else
  echo "idd_pd_ua not measured"
end
if pd_up > -1e29
  let pd_high_frac = pd_up / vsup
  echo "pd_high_frac = $&pd_high_frac"
else
  echo "pd_high_frac not measured"
end
if pd_down > -1e29
  let pd_low_frac = pd_down / vsup
  echo "pd_low_frac = $&pd_low_frac"
else
  echo "pd_low_frac not measured"
end
.endc
.end
