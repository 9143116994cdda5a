* READY AFTER PD RELEASE
* Both edges are taken at half the supply at the end of the run, which the start-up
* bench reaches once its ramp is over
let ready_level = 0.5*v(vdd)[length(time) - 1]
meas tran t_ready_release when v(pd)=$&ready_level fall=1
meas tran t_ready when v(ready)=$&ready_level rise=1 td=$&t_ready_release
meas tran vout_ready_v find v(vout) at=$&t_ready
let ready_us = (t_ready - t_ready_release)*1e6
print ready_us vout_ready_v
