let half = 0.5*vecmax(v(clk))
let period = tp
let halfperiod = 0.5*tp

* ARMING
* Falling clock edges from PD release to the first EV
meas tran t_release when v(pd)=$&half fall=1
meas tran t_fall_first when v(clk)=$&half fall=1 td=$&t_release
meas tran t_ev_first when v(ev)=$&half rise=1 td=$&t_release
let arm_falls = 1 + floor((t_ev_first - t_fall_first)/period)

* QUIESCENT CHARGE
* Six edges of high decisions, no toggle, between the middles of two half periods
let q_from = tquiet
let q_to = tquiet + 3*period
meas tran vouthigh avg v(vout) from=$&q_from to=$&q_to
meas tran qphase integ i(vddp) from=$&q_from to=$&q_to
meas tran qcmp integ i(vddc) from=$&q_from to=$&q_to
meas tran istage avg i(vdds) from=$&q_from to=$&q_to
meas tran idiv avg i(vouts) from=$&q_from to=$&q_to
meas tran fbhigh avg v(fb) from=$&q_from to=$&q_to
let q_phase_fc = -qphase/6*1e15
let q_cmp_fc = -qcmp/6*1e15
let i_leak_na = -istage*1e9
let i_divider_ua = -idiv*1e6
let r_divider_mohm = -vouthigh/idiv*1e-6
let divider_ratio = fbhigh/vouthigh

* TOGGLES
* Four low decisions, each toggling the pump into the held output
let t_from = ttoggle
let t_to = ttoggle + 2*period
let t_span = t_to - t_from
meas tran qtoggle integ i(vouts) from=$&t_from to=$&t_to
meas tran qstage integ i(vdds) from=$&t_from to=$&t_to
let q_transfer_2v95_pc = (qtoggle - idiv*t_span)/4*1e12
let q_overhead_pc = (-qstage + istage*t_span)/4*1e12 - 2*q_transfer_2v95_pc

* TRANSFER SHAPE
* Charge into the output after one edge, as a delay and one time constant
* from its 50% and 90% points
let qcum = integ(i(vouts))
meas tran t_edge when v(clk)=$&half cross=1 td=$&t_from
let t_edge_end = t_edge + halfperiod - 2n
meas tran qc_start find qcum at=$&t_edge
meas tran qc_end find qcum at=$&t_edge_end
let q50 = qc_start + 0.5*(qc_end - qc_start)
let q90 = qc_start + 0.9*(qc_end - qc_start)
meas tran t50 when qcum=$&q50 rise=1 td=$&t_edge
meas tran t90 when qcum=$&q90 rise=1 td=$&t_edge
let tau_transfer_ns = (t90 - t50)/ln(5)*1e9
let t_toggle_ns = (t50 - t_edge)*1e9 - tau_transfer_ns*ln(2)

* HIGHQ AGAINST THE CLOCK
* Falling at a low decision after highs, rising at the first high one after lows
meas tran t_edge_fall when v(clk)=$&half cross=1 td=$&tfall
meas tran t_high_fall when v(highq)=$&half fall=1 td=$&tfall
meas tran t_edge_rise when v(clk)=$&half cross=1 td=$&trise
meas tran t_high_rise when v(highq)=$&half rise=1 td=$&trise
let high_fall_ns = (t_high_fall - t_edge_fall)*1e9
let high_rise_ns = (t_high_rise - t_edge_rise)*1e9

* THRESHOLD
* The first high decision of the ramp lies between the output at its edge and at the edge before
meas tran t_flip when v(highq)=$&half rise=1 td=$&tramp
let t_decision = t_fall_first + floor((t_flip - t_fall_first)/halfperiod)*halfperiod
let t_before = t_decision - halfperiod
meas tran vout_decision find v(vout) at=$&t_decision
meas tran vout_before find v(vout) at=$&t_before
let threshold_v = 0.5*(vout_decision + vout_before)
let cmp_offset_mv = 1e3*(divider_ratio*threshold_v - vref)

* DELAYS AT THE THRESHOLD
let t_look = t_decision - 5n
meas tran t_clk_flip when v(clk)=$&half cross=1 td=$&t_look
meas tran t_ev_flip when v(ev)=$&half rise=1 td=$&t_look
meas tran t_outp_flip when v(outp)=$&half rise=1 td=$&t_ev_flip
let ev_delay_ns = (t_ev_flip - t_clk_flip)*1e9
let cmp_delay_ns = (t_outp_flip - t_ev_flip)*1e9

print arm_falls q_phase_fc q_cmp_fc i_leak_na i_divider_ua r_divider_mohm divider_ratio
print q_transfer_2v95_pc q_overhead_pc tau_transfer_ns t_toggle_ns high_fall_ns high_rise_ns
print threshold_v cmp_offset_mv ev_delay_ns cmp_delay_ns
