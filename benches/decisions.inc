* DECISIONS AGAINST TOGGLES
* The deck names the phase block's nets as vectors ev, outn, ph and run. Each
* interval runs from one EV rise to the next. A low decision is OUTN high inside
* it, and it must toggle PH exactly once once the pump runs; every other interval
* must leave PH alone. Low decisions made while RUN is low hold the pump by design.
* PH is read at both ends and at its extremes, so two toggles in one interval count
* as two. The last interval counts only if it is long enough for its toggle, and it
* stops 1 ns short of the end, because meas finds nothing at the last time point.
let logic_half = 0.5*v(vdd)[length(time) - 1]
let t_run_end = time[length(time) - 1]
meas tran t_ev_first when ev=$&logic_half rise=1
meas tran t_ev_last when ev=$&logic_half rise=last

* Before the first EV nothing may toggle
meas tran ph_from find ph at=0
meas tran ph_to find ph at=$&t_ev_first
meas tran ph_high max ph from=0 to=$&t_ev_first
meas tran ph_low min ph from=0 to=$&t_ev_first
let level_from = ph_from gt logic_half
let level_to = ph_to gt logic_half
let moves = abs(level_to - level_from) + 2*(level_from eq level_to)*((level_from*(ph_low lt logic_half)) + ((1 - level_from)*(ph_high gt logic_half)))
* Each total starts from a measured value, so a missing net leaves it undefined
let toggle_errors = moves
let toggles_counted = moves
let lows_counted = 0*t_ev_last

let interval = 1
let t_from = t_ev_first
let t_last_counted = t_run_end - 30n
while t_from < t_last_counted
  if t_from < t_ev_last
    let next = interval + 1
    meas tran t_to when ev=$&logic_half rise=$&next
  else
    let t_to = t_run_end - 1n
  end
  let t_mid = 0.5*(t_from + t_to)
  meas tran ph_from find ph at=$&t_from
  meas tran ph_to find ph at=$&t_to
  meas tran ph_high max ph from=$&t_from to=$&t_to
  meas tran ph_low min ph from=$&t_from to=$&t_to
  meas tran outn_high max outn from=$&t_from to=$&t_to
  meas tran run_mid find run at=$&t_mid
  let level_from = ph_from gt logic_half
  let level_to = ph_to gt logic_half
  let moves = abs(level_to - level_from) + 2*(level_from eq level_to)*((level_from*(ph_low lt logic_half)) + ((1 - level_from)*(ph_high gt logic_half)))
  let low = (outn_high gt logic_half)*(run_mid gt logic_half)
  let toggle_errors = toggle_errors + abs(moves - low)
  let toggles_counted = toggles_counted + moves
  let lows_counted = lows_counted + low
  let interval = interval + 1
  let t_from = t_to
end
print toggle_errors toggles_counted lows_counted
