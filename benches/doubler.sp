Alfpump doubler: charge per transfer, settling, junction forward bias and wake-up

.include ../cells/alfpump_clkdrv.spice
.include ../cells/alfpump_doubler.spice

.param vout=3.0 fclk=10e6 rclk=200 tedge=1n
.param tph={1/fclk}
.csparam tph={1/fclk}

VDD vdd 0 {vdd}

* PH toggles every 50 ns, as the phase does with the pump flat out
VPH phs 0 pulse(0 {vdd} {tph} {tedge} {tedge} {tph/2-tedge} {tph})
RPH phs ph {rclk}

* HELD OUTPUT
* Regulation: out of power-down, kick stopped
VPDOFF pdoff 0 0
VKICKOFF kickoff 0 {vdd}
VOUT vouts 0 {vout}
VIOUT vouts vout 0
XDRV vdd 0 ph pdoff vdd kickoff ba bb ka kb alfpump_clkdrv
XDUT vdd 0 vout ba bb ka kb alfpump_doubler

* WAKE-UP FROM VOUT = VDD
* Flat out into 100 pF and 10 uA, starting where the power-down switch left it.
* The wells start 0.3 V under VDD, as after a long power-down. The arming chain
* lets the plates go 50 ns after PD release, the earliest it can, and the first
* toggle follows 10 ns later.
VDDW vddw 0 {vdd}
VPDW pdws 0 pwl(0 {vdd} {0.4*tph} {vdd} {0.4*tph+tedge} 0)
RPDW pdws pdw {rclk}
VARMW armws 0 pwl(0 0 {0.9*tph} 0 {0.9*tph+tedge} {vdd})
RARMW armws armw {rclk}
VKICKON kickon 0 0
XDRVW vddw 0 ph pdw armw kickon baw bbw kaw kbw alfpump_clkdrv
XWAKE vddw 0 voutw baw bbw kaw kbw alfpump_doubler
XCL voutw 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223 m=1
ILW voutw 0 10u
.ic v(voutw)={vdd} v(xwake.nwa)={vdd-0.3} v(xwake.nwb)={vdd-0.3}

.tran 0.05n 1.3u
.save v(vout) v(vdd) v(ph) v(ba) v(xdut.ta) v(xdut.tb) v(xdut.nwa) v(xdut.nwb) i(viout) i(vdd)
+ v(vddw) v(voutw) v(xwake.ta) v(xwake.tb) v(xwake.nwa) v(xwake.nwb) v(pdw) v(kaw)

.control
run

* CHARGE PER TRANSFER
meas tran iout_avg avg i(viout) from=0.9u to=1.3u
meas tran ivdd_avg avg i(vdd) from=0.9u to=1.3u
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

.include doubler.inc

* KICK FALL
* KA after the first falling plate, well held on VOUT by its switch
let kick_high = 0.9*v(vdd)[0]
let kick_low = 0.1*v(vdd)[0]
let kick_from = 1.2*tph
meas tran kick_fall trig v(kaw) val=$&kick_high fall=1 td=$&kick_from targ v(kaw) val=$&kick_low fall=1 td=$&kick_from
let kick_fall_ns = kick_fall*1e9
print kick_fall_ns
.endc
.end
