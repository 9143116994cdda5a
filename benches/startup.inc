* START-UP TIME
meas tran t_release when v(pd)=0.5 fall=1
meas tran t_band when v(vout)=2.85 rise=1
let startup_us = (t_band - t_release)*1e6

* SWITCH JUNCTIONS
* Top plates and VOUT over the switched n-wells, and the charge switches' n+ drains
* under their p-well on VDD, through the ramp and the wake-up
let plate_a = v(xdut.xpump.ta) - v(xdut.xpump.nwa)
let plate_b = v(xdut.xpump.tb) - v(xdut.xpump.nwb)
let rail_a = v(vout) - v(xdut.xpump.nwa)
let rail_b = v(vout) - v(xdut.xpump.nwb)
meas tran bias_pa max plate_a
meas tran bias_pb max plate_b
meas tran bias_ra max rail_a
meas tran bias_rb max rail_b
let under_a = v(vdd) - v(xdut.xpump.ta)
let under_b = v(vdd) - v(xdut.xpump.tb)
meas tran bias_na max under_a
meas tran bias_nb max under_b
* Each pick is a fresh name, so a missing entry leaves the figure undefined
let ramp_plate = 0.5*(bias_pa + bias_pb + abs(bias_pa - bias_pb))
let ramp_rail = 0.5*(bias_ra + bias_rb + abs(bias_ra - bias_rb))
let ramp_well = 0.5*(ramp_plate + ramp_rail + abs(ramp_plate - ramp_rail))
let ramp_under = 0.5*(bias_na + bias_nb + abs(bias_na - bias_nb))
let fwd_ramp_mv = 1000*0.5*(ramp_well + ramp_under + abs(ramp_well - ramp_under))
print startup_us fwd_ramp_mv
