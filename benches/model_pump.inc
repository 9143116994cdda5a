* WINDOW
* Four whole PH periods, eight transfers, after the flying capacitors have settled
let half = 0.5*vecmax(v(ph))
meas tran t_from when v(ph)=$&half rise=3
meas tran t_to when v(ph)=$&half rise=7

* CHARGE PER TRANSFER
* Pump current flows into each held output source, from its plus to its minus node
meas tran qout1 integ i(vout1) from=$&t_from to=$&t_to
meas tran qout2 integ i(vout2) from=$&t_from to=$&t_to
meas tran qout3 integ i(vout3) from=$&t_from to=$&t_to
meas tran qout4 integ i(vout4) from=$&t_from to=$&t_to
meas tran qout5 integ i(vout5) from=$&t_from to=$&t_to
let q_transfer_1v9_pc = qout1/8*1e12
let q_transfer_2v5_pc = qout2/8*1e12
let q_transfer_2v9_pc = qout3/8*1e12
let q_transfer_3v1_pc = qout4/8*1e12
let q_transfer_vddhigh_pc = qout5/8*1e12
print q_transfer_1v9_pc q_transfer_2v5_pc q_transfer_2v9_pc q_transfer_3v1_pc q_transfer_vddhigh_pc

* RAIL CAPACITANCE
meas tran rail_from find v(rail) at=$&t_from
meas tran rail_to find v(rail) at=$&t_to
let c_rail_pf = 1u*(t_to - t_from)/(rail_to - rail_from)*1e12
print c_rail_pf
