* SETTLING
* Top plate above VOUT 25 ns after each PH edge, when the next decision is taken
meas tran t_rise when v(ph)=0.5*vdd rise=10
meas tran t_fall when v(ph)=0.5*vdd fall=10
let t_rise_late = t_rise + 25n
let t_fall_late = t_fall + 25n
meas tran top_a find v(xdut.ta) at=$&t_rise_late
meas tran top_b find v(xdut.tb) at=$&t_fall_late
meas tran vout_now find v(vout) at=$&t_fall_late
let res_a = top_a - vout_now
let res_b = top_b - vout_now
let settle_mv = 500*(res_a + res_b + abs(res_a - res_b))
print settle_mv

* JUNCTION FORWARD BIAS
* p+ terminals (top plate and VOUT) over their switched n-well, n+ drains under the p-well on VDD
let plate_a = v(xdut.ta) - v(xdut.nwa)
let plate_b = v(xdut.tb) - v(xdut.nwb)
let rail_a = v(vout) - v(xdut.nwa)
let rail_b = v(vout) - v(xdut.nwb)
let under_a = v(vdd) - v(xdut.ta)
let under_b = v(vdd) - v(xdut.tb)
meas tran bias_pa max plate_a from=0.9u to=1.3u
meas tran bias_pb max plate_b from=0.9u to=1.3u
meas tran bias_ra max rail_a from=0.9u to=1.3u
meas tran bias_rb max rail_b from=0.9u to=1.3u
meas tran bias_na max under_a from=0.9u to=1.3u
meas tran bias_nb max under_b from=0.9u to=1.3u
* Each pick is a fresh name, so a missing entry leaves the figure undefined
let worst_plate = 0.5*(bias_pa + bias_pb + abs(bias_pa - bias_pb))
let worst_rail = 0.5*(bias_ra + bias_rb + abs(bias_ra - bias_rb))
let worst_under = 0.5*(bias_na + bias_nb + abs(bias_na - bias_nb))
let worst_well = 0.5*(worst_plate + worst_rail + abs(worst_plate - worst_rail))
let fwd_peak_mv = 1000*0.5*(worst_well + worst_under + abs(worst_well - worst_under))
print fwd_peak_mv

* WAKE-UP
* From PD release, first toggle included, n+ drains against the wake-up supply
meas tran t_wake when v(pdw)=0.5*vdd fall=1
let wplate_a = v(xwake.ta) - v(xwake.nwa)
let wplate_b = v(xwake.tb) - v(xwake.nwb)
let wrail_a = v(voutw) - v(xwake.nwa)
let wrail_b = v(voutw) - v(xwake.nwb)
let wunder_a = v(vddw) - v(xwake.ta)
let wunder_b = v(vddw) - v(xwake.tb)
meas tran wbias_pa max wplate_a from=$&t_wake to=1.3u
meas tran wbias_pb max wplate_b from=$&t_wake to=1.3u
meas tran wbias_ra max wrail_a from=$&t_wake to=1.3u
meas tran wbias_rb max wrail_b from=$&t_wake to=1.3u
meas tran wbias_na max wunder_a from=$&t_wake to=1.3u
meas tran wbias_nb max wunder_b from=$&t_wake to=1.3u
let wake_plate = 0.5*(wbias_pa + wbias_pb + abs(wbias_pa - wbias_pb))
let wake_rail = 0.5*(wbias_ra + wbias_rb + abs(wbias_ra - wbias_rb))
let wake_under = 0.5*(wbias_na + wbias_nb + abs(wbias_na - wbias_nb))
let wake_well = 0.5*(wake_plate + wake_rail + abs(wake_plate - wake_rail))
let fwd_wake_mv = 1000*0.5*(wake_well + wake_under + abs(wake_well - wake_under))
meas tran vout_wake_end find v(voutw) at=1.29u
print fwd_wake_mv vout_wake_end
