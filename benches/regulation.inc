.control
run

* WAKE-UP
meas tran t_release when v(pd)=0.9 fall=1
meas tran t_band when v(vout)=2.85 rise=1
let wakeup_us = (t_band - t_release)*1e6

* REGULATION WINDOW
* Starts 2 us after the output enters its band and runs to the end
let t_settled = t_band + 2u
let t_end = time[length(time) - 1]
meas tran vout_mean avg v(vout) from=$&t_settled to=$&t_end
meas tran vout_min min v(vout) from=$&t_settled to=$&t_end
meas tran vout_max max v(vout) from=$&t_settled to=$&t_end
let ripple_mv = (vout_max - vout_min)*1000

* POWER BETWEEN PUMP EVENTS
* From the first to the last downward crossing of the mean, so the load
* capacitor holds the same charge at both ends. The output falls through the
* mean between transfers, where no pump current flows to be cut in two.
* With a single crossing, as at no load when one pump period fills the run, there
* is no window, and the power figures are left unprinted.
print wakeup_us vout_mean vout_min vout_max ripple_mv
meas tran t_first when v(vout)=$&vout_mean fall=1 from=$&t_settled
meas tran t_last when v(vout)=$&vout_mean fall=last from=$&t_settled
let window_us = (t_last - t_first)*1e6
if window_us > 0
  let power_out = v(vout)*i(vil)
  let power_in = -v(vdd)*i(vdd)
  meas tran p_out avg power_out from=$&t_first to=$&t_last
  meas tran p_in avg power_in from=$&t_first to=$&t_last
  meas tran i_in avg i(vdd) from=$&t_first to=$&t_last
  let efficiency_pct = 100*p_out/p_in
  let iq_ua = -i_in*1e6
  print efficiency_pct iq_ua window_us
end
.endc
