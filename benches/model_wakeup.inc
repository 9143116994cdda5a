* WAKE-UP
* PD release to the output's first rise through 2.85 V
let half = 0.5*v(pd)[0]
meas tran t_release when v(pd)=$&half fall=1
meas tran t_band when v(vout)=2.85 rise=1 td=$&t_release
let wakeup_transistor_us = (t_band - t_release)*1e6
print wakeup_transistor_us
