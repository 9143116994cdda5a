Alfpump doubler: charge per transfer, settling, junction forward bias and wake-up

.include ../cells/alfpump_clkdrv.spice
.include ../cells/alfpump_doubler.spice

.param vout=3.0 fclk=10e6 rclk=200 tedge=1n
.param tph={1/fclk}

VDD vdd 0 {vdd}

* PH toggles every 50 ns, as the phase does with the pump flat out
VPH phs 0 pulse(0 {vdd} 0 {tedge} {tedge} {tph/2-tedge} {tph})
RPH phs ph {rclk}

* HELD OUTPUT
VOUT vouts 0 {vout}
VIOUT vouts vout 0
XDRV vdd 0 ph ba bb alfpump_clkdrv
XDUT vdd 0 vout ba bb alfpump_doubler

* WAKE-UP FROM VOUT = VDD
* Flat out into 100 pF and 10 uA, starting where the power-down switch left it
VDDW vddw 0 {vdd}
XDRVW vddw 0 ph baw bbw alfpump_clkdrv
XWAKE vddw 0 voutw baw bbw alfpump_doubler
XCL voutw 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223 m=1
ILW voutw 0 10u
.ic v(voutw)={vdd}

.tran 0.05n 1.2u
.save v(vout) v(vdd) v(ph) v(ba) v(xdut.ta) v(xdut.tb) i(viout) i(vdd) v(voutw) v(xwake.ta) v(xwake.tb)

.control
run

* CHARGE PER TRANSFER
meas tran iout_avg avg i(viout) from=0.8u to=1.2u
meas tran ivdd_avg avg i(vdd) from=0.8u to=1.2u
let q_transfer_pc = -iout_avg*50e-9*1e12
let q_supply_pc = -ivdd_avg*50e-9*1e12
let overhead_pc = q_supply_pc - 2*q_transfer_pc
let i_pump_ua = -iout_avg*1e6
print q_transfer_pc q_supply_pc overhead_pc i_pump_ua

* PLATE EDGE
let low_level = 0.1*v(vdd)[0]
let high_level = 0.9*v(vdd)[0]
meas tran edge_time trig v(ba) val=$&low_level rise=10 targ v(ba) val=$&high_level rise=10
let edge_ns = edge_time*1e9
print edge_ns

* SETTLING
* Top plate above VOUT 25 ns after each PH edge, when the next decision is taken
meas tran t_rise when v(ph)=0.5*vdd rise=10
meas tran t_fall when v(ph)=0.5*vdd fall=10
let t_rise_late = t_rise + 25n
let t_fall_late = t_fall + 25n
meas tran top_a find v(xdut.ta) at=$&t_rise_late
meas tran top_b find v(xdut.tb) at=$&t_fall_late
meas tran vout_now find v(vout) at=$&t_fall_late
let res_a = top_a - vout_now
let res_b = top_b - vout_now
let settle_mv = 500*(res_a + res_b + abs(res_a - res_b))
print settle_mv

* JUNCTION FORWARD BIAS
* p+ drains over the n-well on VOUT, n+ drains under the p-well on VDD
let over_a = v(xdut.ta) - v(vout)
let over_b = v(xdut.tb) - v(vout)
let under_a = v(vdd) - v(xdut.ta)
let under_b = v(vdd) - v(xdut.tb)
meas tran bias_pa max over_a from=0.8u to=1.2u
meas tran bias_pb max over_b from=0.8u to=1.2u
meas tran bias_na max under_a from=0.8u to=1.2u
meas tran bias_nb max under_b from=0.8u to=1.2u
let bias_p = 0.5*(bias_pa + bias_pb + abs(bias_pa - bias_pb))
let bias_n = 0.5*(bias_na + bias_nb + abs(bias_na - bias_nb))
let fwd_peak_mv = 500*(bias_p + bias_n + abs(bias_p - bias_n))
print fwd_peak_mv

* WAKE-UP
let wover_a = v(xwake.ta) - v(voutw)
let wover_b = v(xwake.tb) - v(voutw)
meas tran wbias_a max wover_a from=0 to=1.2u
meas tran wbias_b max wover_b from=0 to=1.2u
let fwd_wake_mv = 500*(wbias_a + wbias_b + abs(wbias_a - wbias_b))
meas tran vout_wake_end find v(voutw) at=1.2u
print fwd_wake_mv vout_wake_end
.endc
.end
