Alfpump whole circuit: wake-up and regulation into 100 pF

.include ../cells/alfpump.spice

.param iload=10u fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10k
.param trelease=1u
* The window after the 2 us settle holds at least 10 transfers at 10 uA (ff_hot has
* the fewest), and at no load at least one whole pump period at every corner
.param tstop={iload > 1u ? 9u : 32u}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clks clk {rclk}
VREFS refs 0 {vref}
RREF refs vref {rref}
VPD pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
RPD pds pd {rclk}

XDUT vdd 0 vout clk vref pd ready alfpump
.include divider_nodeset.inc
CREADY ready 0 10f ; a gate input and a short wire

* LOAD
* 100 pF of MIM with an ammeter, and the load current
VCL vout vcl 0
XCL vcl 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
VIL vout vil 0
ILOAD vil 0 {iload}

.include numerics.inc
.tran 1n {tstop} 0 0.4n
.save v(vout) v(vdd) i(vdd) i(vil) v(pd) v(ready)
+ v(xdut.xcore.ev) v(xdut.xcore.outn) v(xdut.xcore.ph) v(xdut.xcore.run)

* WAKE-UP, REGULATION AND POWER FIGURES
.include regulation.inc

* READY AND DECISIONS
.control
.include ready.inc
let ev = v(xdut.xcore.ev)
let outn = v(xdut.xcore.outn)
let ph = v(xdut.xcore.ph)
let run = v(xdut.xcore.run)
.include decisions.inc
.endc
.end
