Alfpump clock drivers into the doubler: plate edge, rising-plate lead, charge a toggle and wake-up kick

.include ../cells/alfpump_clkdrv.spice
.include ../cells/alfpump_doubler.spice

.param vout=3.0 fclk=10e6 rclk=200 tedge=1n
.param tph={1/fclk}
.csparam tph={1/fclk}

* PH toggles every 50 ns, as the phase does with the pump flat out
VPH phs 0 pulse(0 {vdd} {tph} {tedge} {tedge} {tph/2-tedge} {tph})
RPH phs ph {rclk}

* REGULATION
* The drivers have a supply of their own, so that the charge switches' current
* stays out of the driver charge. The plate currents are taken between the
* drivers and the doubler.
VDRV vdrv 0 {vdd}
VPUMP vpump 0 {vdd}
VPDOFF pdoff 0 0
VKICKOFF kickoff 0 {vdd}
VOUT vout 0 {vout}
XDRV vdrv 0 ph pdoff vdrv kickoff ba bb ka kb alfpump_clkdrv
VBA ba pa 0
VBB bb pb 0
XDUT vpump 0 vout pa pb ka kb alfpump_doubler

* WAKE-UP FROM VOUT = VDD
* PD is released at 40 ns and ARMED follows 50 ns later, so BB rises on ARMED
* and BA on the first PH edge at 100 ns.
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

.tran 0.02n 450n
.save v(vdrv) v(ba) v(bb) i(vdrv) i(vba) i(vbb) v(baw) v(kaw)

.control
run

.include clkdrv.inc

* CHARGE A TOGGLE
* Two whole periods, four toggles. The plate charge is what flows into each
* plate while it rises.
let t_start = 2.25*tph
let t_stop = 4.25*tph
let into_a = 0.5*(i(vba) + abs(i(vba)))
let into_b = 0.5*(i(vbb) + abs(i(vbb)))
meas tran q_supply integ i(vdrv) from=$&t_start to=$&t_stop
meas tran q_plate_a integ into_a from=$&t_start to=$&t_stop
meas tran q_plate_b integ into_b from=$&t_start to=$&t_stop
let q_plate_pc = 0.25e12*(q_plate_a + q_plate_b)
let q_toggle_pc = -0.25e12*q_supply - q_plate_pc
print q_plate_pc q_toggle_pc

* WAKE-UP KICK
* KA starts at VDD in power-down and falls after release, so its first rising
* crossing is the kick for the first BA edge.
meas tran t_kick when v(kaw)=$&high_level rise=1
meas tran t_plate when v(baw)=$&mid_level rise=1
let kick_lead_ns = 1e9*(t_plate - t_kick)
print kick_lead_ns
.endc
.end
