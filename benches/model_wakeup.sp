Alfpump model: transistor wake-up from PD release at 10 uA into 100 pF

.include ../cells/alfpump.spice

.param iload=10u fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10k
.param trelease=0.525u
.param tstop={trelease + 8u}
.csparam tstop={tstop}

* SUPPLY AND INPUTS
* PD falls in mid phase, 25 ns after a rising clock edge, as in the model's run
VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clks clk {rclk}
VREFS refs 0 {vref}
RREF refs vref {rref}
VPD pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
RPD pds pd {rclk}

* TOP LEVEL
* The analog core alone: the sequencer moves nothing on VOUT. The divider string
* starts at 0 V, away from res_xhigh_po's false operating point.
XDUT vdd 0 vout clk vref pd sclk highq alfpump_core
.nodeset v(xdut.xdiv.top)=0 v(xdut.xdiv.t1)=0 v(xdut.xdiv.t2)=0 v(xdut.xdiv.t3)=0 v(xdut.xdiv.t4)=0
+ v(xdut.xdiv.t5)=0 v(xdut.fb)=0 v(xdut.xdiv.b1)=0 v(xdut.xdiv.b2)=0 v(xdut.xdiv.b3)=0

* LOAD
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
ILOAD vout 0 {iload}

* The comparator latch regenerates in under a nanosecond, so the step is held to 0.4 ns.
* The run stops 50 mV past the band's edge; tstop only bounds a pump that never gets there.
.options reltol=1e-4
.tran 1n {tstop} 0 0.4n
.save v(vout) v(pd)

.control
set num_threads=1
stop when v(vout) > 2.9
run
.include model_wakeup.inc
.endc
.end
