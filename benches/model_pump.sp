Alfpump model: charge per transfer against VOUT and VDD

.include ../cells/alfpump_clkdrv.spice
.include ../cells/alfpump_doubler.spice

.param fclk=10e6 rclk=200 tedge=1n
.param tph={1/fclk}
.param vddhigh={1.1*vdd}
.csparam tph={1/fclk}

* ONE SITE
* Drivers out of power-down with RUN high, and the well kick running as in wake-up
.subckt model_pump VDD VSS VOUT PH
XDRV VDD VSS PH VSS VDD VSS BA BB KA KB alfpump_clkdrv
XPUMP VDD VSS VOUT BA BB KA KB alfpump_doubler
.ends model_pump

* PHASE
* PH toggles every 50 ns, the pump flat out as in wake-up
VPH phs 0 pulse(0 {vdd} {tph} {tedge} {tedge} {tph/2-tedge} {tph})
RPH phs ph {rclk}
VPHH phhs 0 pulse(0 {vddhigh} {tph} {tedge} {tedge} {tph/2-tedge} {tph})
RPHH phhs phh {rclk}

* HELD OUTPUTS
* Two points below the knee, where the charge switches limit the precharge, two above
* it, where the headroom 2 VDD - VOUT does, then one below it with VDD 10% high
VDD1 vdd1 0 {vdd}
VOUT1 out1 0 1.9
X1 vdd1 0 out1 ph model_pump
VDD2 vdd2 0 {vdd}
VOUT2 out2 0 2.5
X2 vdd2 0 out2 ph model_pump
VDD3 vdd3 0 {vdd}
VOUT3 out3 0 2.9
X3 vdd3 0 out3 ph model_pump
VDD4 vdd4 0 {vdd}
VOUT4 out4 0 3.1
X4 vdd4 0 out4 ph model_pump
VDD5 vdd5 0 {vddhigh}
VOUT5 out5 0 2.2
X5 vdd5 0 out5 phh model_pump

* RAIL
* The rail capacitor of the whole-circuit benches, charged by 1 uA
XCRAIL rail 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
IRAIL 0 rail 1u
.ic v(rail)=2.0

.tran 0.1n 0.72u
.save v(ph) v(rail) i(vout1) i(vout2) i(vout3) i(vout4) i(vout5)

.control
set num_threads=1
run
.include model_pump.inc
.endc
.end
