* RELEASE
* Levels are taken at half the supply at the end of the run. The deck names the
* phase block's EV and OUTN as vectors ev and outn, and sets pulldown for its case.
let mode_level = 0.5*v(vdd)[length(time) - 1]
let t_mode_end = time[length(time) - 1]
meas tran t_mode_release when v(pd)=$&mode_level fall=1

* SWITCH JUNCTIONS
* Top plates and VOUT over the switched n-wells, and the charge switches' n+ drains
* under their p-well on VDD
let plate_a = v(xdut.xpump.ta) - v(xdut.xpump.nwa)
let plate_b = v(xdut.xpump.tb) - v(xdut.xpump.nwb)
let rail_a = v(vout) - v(xdut.xpump.nwa)
let rail_b = v(vout) - v(xdut.xpump.nwb)
let under_a = v(vdd) - v(xdut.xpump.ta)
let under_b = v(vdd) - v(xdut.xpump.tb)

if pulldown < 0.5
  * LATE REFERENCE OR CLOCK
  * Every figure runs from PD release to the end of the run
  let headroom = v(vout) - v(vdd)
  meas tran vout_vdd_min_v min headroom from=$&t_mode_release to=$&t_mode_end
  meas tran late_pa max plate_a from=$&t_mode_release to=$&t_mode_end
  meas tran late_pb max plate_b from=$&t_mode_release to=$&t_mode_end
  meas tran late_ra max rail_a from=$&t_mode_release to=$&t_mode_end
  meas tran late_rb max rail_b from=$&t_mode_release to=$&t_mode_end
  meas tran late_na max under_a from=$&t_mode_release to=$&t_mode_end
  meas tran late_nb max under_b from=$&t_mode_release to=$&t_mode_end
  * Each pick is a fresh name, so a missing entry leaves the figure undefined
  let late_plate = 0.5*(late_pa + late_pb + abs(late_pa - late_pb))
  let late_rail = 0.5*(late_ra + late_rb + abs(late_ra - late_rb))
  let late_well = 0.5*(late_plate + late_rail + abs(late_plate - late_rail))
  let late_under = 0.5*(late_na + late_nb + abs(late_na - late_nb))
  let junction_late_mv = 1000*0.5*(late_well + late_under + abs(late_well - late_under))

  * FIRST LOW DECISION
  * HIGHQ and READY must stay low until the EV of the first low decision has ended
  meas tran t_first_low when outn=$&mode_level rise=1 td=$&t_mode_release
  meas tran t_first_low_end when ev=$&mode_level fall=1 td=$&t_first_low
  meas tran highq_early max v(highq) from=$&t_mode_release to=$&t_first_low_end
  meas tran ready_early max v(ready) from=$&t_mode_release to=$&t_first_low_end
  let highq_early_mv = 1000*highq_early
  let ready_early_mv = 1000*ready_early
  print vout_vdd_min_v junction_late_mv highq_early_mv ready_early_mv
else
  * PULL-DOWN IN REGULATION
  * The deck's pull switch control is v(pull), 0 to 1 V, and the load flows in VIL
  meas tran t_mode_ready when v(ready)=$&mode_level rise=1 td=$&t_mode_release
  meas tran t_pull when v(pull)=0.5 rise=1
  meas tran t_free when v(pull)=0.5 fall=1
  meas tran t_entry when v(pd)=$&mode_level rise=1 td=$&t_mode_release
  meas tran load_peak max i(vil)
  let load_half = 0.5*load_peak
  meas tran t_step when i(vil)=$&load_half rise=1
  let t_pull_late = t_pull + 20n
  meas tran vout_pull_20ns_v find v(vout) at=$&t_pull_late

  * KICK EDGES IN REGULATION
  * Rising edges of KA and toggles of PH from READY to the pull, counted between
  * neighbouring time points
  let points = length(time) - 1
  let regulating = (time gt t_mode_ready)*(time lt t_pull)
  let kick_high = v(xdut.ka) gt mode_level
  let kick_rise = kick_high[1,points]*(1 - kick_high[0,points - 1])*regulating[1,points]
  let kick_edges = floor(mean(kick_rise)*points + 0.5)
  let phase_high = ph gt mode_level
  let phase_moves = abs(phase_high[1,points] - phase_high[0,points - 1])*regulating[1,points]
  let regulation_toggles = floor(mean(phase_moves)*points + 0.5)

  * LOAD STEP
  meas tran vout_step_min_v min v(vout) from=$&t_step to=$&t_pull

  * RECOVERY
  * From the release of the pull to VOUT back at the bottom of its band
  meas tran t_recovered when v(vout)=2.85 rise=1 td=$&t_free
  let recovery_us = (t_recovered - t_free)*1e6

  * JUNCTIONS IN THE RECOVERY
  * Every toggle from the first one after the pull edge to PD entry. The edge itself,
  * up to that toggle, is taken apart: a top plate high at the pull stays near VDD
  * plus a threshold, where its transfer switch stops, above a well that follows VOUT
  * down, until the next toggle takes its bottom plate down.
  let t_pull_edge = t_pull + 20n
  meas tran t_recovery_toggle when ph=$&mode_level cross=1 td=$&t_pull_edge
  meas tran pull_pa max plate_a from=$&t_recovery_toggle to=$&t_entry
  meas tran pull_pb max plate_b from=$&t_recovery_toggle to=$&t_entry
  meas tran pull_ra max rail_a from=$&t_recovery_toggle to=$&t_entry
  meas tran pull_rb max rail_b from=$&t_recovery_toggle to=$&t_entry
  meas tran pull_na max under_a from=$&t_recovery_toggle to=$&t_entry
  meas tran pull_nb max under_b from=$&t_recovery_toggle to=$&t_entry
  let pull_plate = 0.5*(pull_pa + pull_pb + abs(pull_pa - pull_pb))
  let pull_rail = 0.5*(pull_ra + pull_rb + abs(pull_ra - pull_rb))
  let pull_well = 0.5*(pull_plate + pull_rail + abs(pull_plate - pull_rail))
  let pull_under = 0.5*(pull_na + pull_nb + abs(pull_na - pull_nb))
  let junction_pull_mv = 1000*0.5*(pull_well + pull_under + abs(pull_well - pull_under))
  meas tran edge_pa max plate_a from=$&t_pull to=$&t_recovery_toggle
  meas tran edge_pb max plate_b from=$&t_pull to=$&t_recovery_toggle
  meas tran edge_ra max rail_a from=$&t_pull to=$&t_recovery_toggle
  meas tran edge_rb max rail_b from=$&t_pull to=$&t_recovery_toggle
  meas tran edge_na max under_a from=$&t_pull to=$&t_recovery_toggle
  meas tran edge_nb max under_b from=$&t_pull to=$&t_recovery_toggle
  let edge_plate = 0.5*(edge_pa + edge_pb + abs(edge_pa - edge_pb))
  let edge_rail = 0.5*(edge_ra + edge_rb + abs(edge_ra - edge_rb))
  let edge_well = 0.5*(edge_plate + edge_rail + abs(edge_plate - edge_rail))
  let edge_under = 0.5*(edge_na + edge_nb + abs(edge_na - edge_nb))
  let junction_pull_edge_mv = 1000*0.5*(edge_well + edge_under + abs(edge_well - edge_under))

  * POWER-DOWN ENTRY
  * The PD switch returns the output's charge into VDD, against the supply's direction
  let supply_return = -i(vidd)
  meas tran q_return integ supply_return from=$&t_entry to=$&t_mode_end
  meas tran i_return_peak max supply_return from=$&t_entry to=$&t_mode_end
  let q_return_pc = q_return*1e12
  let i_return_peak_ma = i_return_peak*1e3
  print kick_edges regulation_toggles vout_step_min_v vout_pull_20ns_v recovery_us junction_pull_mv junction_pull_edge_mv
  print q_return_pc i_return_peak_ma
end
