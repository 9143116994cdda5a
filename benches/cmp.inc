let half = 0.5*v(vdd)[0]
let vdiff = v(inp) - v(inn)

* EV EDGES
meas tran tev1 when v(ev)=$&half rise=1
meas tran tev3 when v(ev)=$&half rise=3
meas tran tev5 when v(ev)=$&half rise=5
meas tran tev6 when v(ev)=$&half rise=6
meas tran tev9 when v(ev)=$&half rise=9
meas tran tev11 when v(ev)=$&half rise=11
meas tran tev12 when v(ev)=$&half rise=12

* CHARGE PER DECISION
* Three whole periods at each sign, edge to edge
meas tran qpos integ i(vdd) from=$&tev3 to=$&tev6
meas tran qneg integ i(vdd) from=$&tev9 to=$&tev12
let q_decision_fc = -(qpos + qneg)/6*1e15
let evfrom = tev5 - 2*tedge
let evto = tev5 + 3*tedge
meas tran qev integ i(vev) from=$&evfrom to=$&evto
let q_ev_fc = -qev*1e15

* DELAY AT 1 MV
* Taken to whichever output rises first, so that a sample with a large offset still decides
let outfirst = 0.5*(v(outp) + v(outn) + abs(v(outp) - v(outn)))
meas tran toutp when outfirst=$&half rise=1 td=$&tev5
meas tran toutn when outfirst=$&half rise=1 td=$&tev11
let delay_pos = toutp - tev5
let delay_neg = toutn - tev11
let delay_ns = 0.5e9*(delay_pos + delay_neg + abs(delay_pos - delay_neg))

* KICKBACK
* Input difference over one whole period at each sign, against its value just before EV
let kfrom = tev5 - tedge
let kto = tev6 - tedge
meas tran basepos find vdiff at=$&kfrom
meas tran highpos max vdiff from=$&kfrom to=$&kto
meas tran lowpos min vdiff from=$&kfrom to=$&kto
let kfrom = tev11 - tedge
let kto = tev12 - tedge
meas tran baseneg find vdiff at=$&kfrom
meas tran highneg max vdiff from=$&kfrom to=$&kto
meas tran lowneg min vdiff from=$&kfrom to=$&kto
let kick_pos_up = highpos - basepos
let kick_pos_down = basepos - lowpos
let kick_neg_up = highneg - baseneg
let kick_neg_down = baseneg - lowneg
let kick_pos = 0.5*(kick_pos_up + kick_pos_down + abs(kick_pos_up - kick_pos_down))
let kick_neg = 0.5*(kick_neg_up + kick_neg_down + abs(kick_neg_up - kick_neg_down))
let kick_mv = 1e3*0.5*(kick_pos + kick_neg + abs(kick_pos - kick_neg))

* OFFSET
* The first OUTP rise of the up sweep and the first OUTN rise of the down sweep mark the flips.
* Each flip lies between the input differences sampled before that decision and the one before it.
meas tran tflipup when v(outp)=$&half rise=1 td=$&tramp
meas tran tflipdown when v(outn)=$&half rise=1 td=$&tpeak
let tdecup = tev1 + floor((tflipup - tev1)/tper)*tper - tedge
let tdecdown = tev1 + floor((tflipdown - tev1)/tper)*tper - tedge
let tprevup = tdecup - tper
let tprevdown = tdecdown - tper
meas tran dup find vdiff at=$&tdecup
meas tran dupprev find vdiff at=$&tprevup
meas tran ddown find vdiff at=$&tdecdown
meas tran ddownprev find vdiff at=$&tprevdown
let offset_up_mv = 0.5e3*(dup + dupprev)
let offset_down_mv = 0.5e3*(ddown + ddownprev)
let offset_mv = 0.5*(offset_up_mv + offset_down_mv)

* WRONG DECISIONS AT 50 MV
* The first decision of each step is skipped while INN settles through rref
let hifrom = tend + 2*tper
let lofrom = tlow + 2*tper
meas tran outn_high max v(outn) from=$&hifrom to=$&tlow
meas tran outp_low max v(outp) from=$&lofrom to=$&tstop
let wrong_decisions = (outn_high gt half) + (outp_low gt half)

print q_decision_fc q_ev_fc delay_ns kick_mv offset_mv wrong_decisions
