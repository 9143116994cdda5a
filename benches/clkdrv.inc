* PLATE EDGE
* Third toggle of each direction, with the top plates settled on VOUT
let low_level = 0.1*v(vdrv)[0]
let high_level = 0.9*v(vdrv)[0]
let mid_level = 0.5*v(vdrv)[0]
meas tran rise_time trig v(ba) val=$&low_level rise=3 targ v(ba) val=$&high_level rise=3
meas tran fall_time trig v(ba) val=$&high_level fall=3 targ v(ba) val=$&low_level fall=3
let edge_ns = 0.5e9*(rise_time + fall_time + abs(rise_time - fall_time))
print edge_ns

* RISING-PLATE LEAD
* PH rising moves BA up and BB down, PH falling the other way
meas tran a_rise when v(ba)=$&mid_level rise=3
meas tran b_fall when v(bb)=$&mid_level fall=3
meas tran a_fall when v(ba)=$&mid_level fall=3
meas tran b_rise when v(bb)=$&mid_level rise=3
let lead_up = b_fall - a_rise
let lead_down = a_fall - b_rise
let rise_lead_ns = 0.5e9*(lead_up + lead_down + abs(lead_up - lead_down))
print rise_lead_ns
