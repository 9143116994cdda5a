Alfpump phase logic with power-down released across the clock period

.include ../cells/alfpump_phase.spice
.include ../cells/alfpump_cmp.spice
.include ../cells/alfpump_clkdrv.spice

.param fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10e3
.param tp={1/fclk}
.csparam tp={1/fclk}

* ONE SITE
* The block with the comparator it clocks and the clock drivers it feeds
.subckt phase_site VDD VDDB VSS CLK PD INP INN EV PH KICKB
XDUT VDD VSS CLK PD OUTP OUTN EV PH ARMED KICKB GCLKB HIGH alfpump_phase
XCMP VDDB VSS INP INN EV OUTP OUTN alfpump_cmp

* SEQUENCER PINS
CSCLKPIN GCLKB VSS 1.5f ; clock-stop OR gate input
CHIGHPIN HIGH VSS 3.7f ; gate input and a flop's D

* CLOCK DRIVERS
XDRV VDDB VSS PH PD ARMED KICKB BA BB KA KB alfpump_clkdrv
XCBA VSS BA sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCBB VSS BB sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCKA VSS KA sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCKB VSS KB sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends phase_site

* SUPPLIES
* The nominal site has a supply of its own for the charge and power-down current
VDDN vddn 0 {vdd}
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* CLOCK
VCLK clks 0 pulse(0 {vdd} {0.1*tp} {tedge} {tedge} {tp/2-tedge} {tp})
RCLK clks clk {rclk}

* DECISIONS
* PAT high asks for a high decision. It moves between pulses, with lows and runs of both.
* The comparator sees FB 50 mV over or under the reference as PAT asks.
VPAT pat 0 pwl(0 {vdd}
+ {0.85*tp} {vdd} {0.86*tp} 0 {1.85*tp} 0 {1.86*tp} {vdd}
+ {2.35*tp} {vdd} {2.36*tp} 0 {3.35*tp} 0 {3.36*tp} {vdd}
+ {3.85*tp} {vdd} {3.86*tp} 0 {4.35*tp} 0 {4.36*tp} {vdd}
+ {4.85*tp} {vdd} {4.86*tp} 0 {5.85*tp} 0 {5.86*tp} {vdd}
+ )
VFB fbs 0 pwl(0 {vref+50m}
+ {0.85*tp} {vref+50m} {0.86*tp} {vref-50m} {1.85*tp} {vref-50m} {1.86*tp} {vref+50m}
+ {2.35*tp} {vref+50m} {2.36*tp} {vref-50m} {3.35*tp} {vref-50m} {3.36*tp} {vref+50m}
+ {3.85*tp} {vref+50m} {3.86*tp} {vref-50m} {4.35*tp} {vref-50m} {4.36*tp} {vref+50m}
+ {4.85*tp} {vref+50m} {4.86*tp} {vref-50m} {5.85*tp} {vref-50m} {5.86*tp} {vref+50m}
+ )
RFB fbs fb {rclk}
VREFS refs 0 {vref}
RREF refs ref {rref}
XCREF ref 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* POWER-DOWN
* Site 1 leaves power-down just before a rising clock edge, sites 2 to 4 around a falling
* edge, where the gated clock can start with a runt, and site n in mid phase.
* All enter power-down again holding a stale high decision and leave it together.
VPDn pdsn 0 pwl(0 {vdd} {1.35*tp} {vdd} {1.35*tp+tedge} 0 {9.2*tp} 0 {9.2*tp+tedge} {vdd} {11.3*tp} {vdd} {11.3*tp+tedge} 0)
VPD1 pds1 0 pwl(0 {vdd} {1.095*tp} {vdd} {1.095*tp+tedge} 0 {9.2*tp} 0 {9.2*tp+tedge} {vdd} {11.3*tp} {vdd} {11.3*tp+tedge} 0)
VPD2 pds2 0 pwl(0 {vdd} {1.589*tp} {vdd} {1.589*tp+tedge} 0 {9.2*tp} 0 {9.2*tp+tedge} {vdd} {11.3*tp} {vdd} {11.3*tp+tedge} 0)
VPD3 pds3 0 pwl(0 {vdd} {1.597*tp} {vdd} {1.597*tp+tedge} 0 {9.2*tp} 0 {9.2*tp+tedge} {vdd} {11.3*tp} {vdd} {11.3*tp+tedge} 0)
VPD4 pds4 0 pwl(0 {vdd} {1.603*tp} {vdd} {1.603*tp+tedge} 0 {9.2*tp} 0 {9.2*tp+tedge} {vdd} {11.3*tp} {vdd} {11.3*tp+tedge} 0)

* SITES
RPDn pdsn pdn {rclk}
XSn vddn vddb 0 clk pdn fb ref evn phn kickbn phase_site
RPD1 pds1 pd1 {rclk}
XS1 vdd vddb 0 clk pd1 fb ref ev1 ph1 kickb1 phase_site
RPD2 pds2 pd2 {rclk}
XS2 vdd vddb 0 clk pd2 fb ref ev2 ph2 kickb2 phase_site
RPD3 pds3 pd3 {rclk}
XS3 vdd vddb 0 clk pd3 fb ref ev3 ph3 kickb3 phase_site
RPD4 pds4 pd4 {rclk}
XS4 vdd vddb 0 clk pd4 fb ref ev4 ph4 kickb4 phase_site

* The kit's flops switch within one default time step, so the truncation error is held tighter.
* With the drawn comparator in the bench the step is also held to 0.4 ns, as in the
* whole-circuit benches, because its latch regenerates in under a nanosecond.
.option klu trtol=0.5
.tran 2n {11.6*tp} 0 0.4n
.save v(vdd) v(clk) v(pat) i(vddn) v(xsn.high) v(kickbn)
+ v(evn) v(phn) v(pdn) v(ev1) v(ph1) v(pd1)
+ v(ev2) v(ph2) v(pd2) v(ev3) v(ph3) v(pd3)
+ v(ev4) v(ph4) v(pd4)

.control
run
let vh = v(vdd)[0]/2
let n = length(time)
let times = time
let times = times[1,n-1]

* POWER-DOWN CURRENT
* One whole period with PD high after a run, clock running
meas tran ipd_avg avg i(vddn) from=$&tp*10 to=$&tp*11
let ipd_na = -ipd_avg*1e9
print ipd_na

* CHARGE PER EDGE
* Two whole periods of high decisions, latch already high, no toggle
meas tran iq_avg avg i(vddn) from=$&tp*7 to=$&tp*9
let q_edge_fc = -iq_avg*tp/2*1e15
print q_edge_fc

* NOMINAL PULSE
meas tran ev_after_rise trig v(evn) val=$&vh rise=1 td=$&tp*7 targ v(evn) val=$&vh fall=1 td=$&tp*7
meas tran ev_after_fall trig v(evn) val=$&vh rise=2 td=$&tp*7 targ v(evn) val=$&vh fall=2 td=$&tp*7
let ev_width_ns = (ev_after_rise + ev_after_fall)/2*1e9
print ev_width_ns

* DECISION LATCH AROUND POWER-DOWN
meas tran high_before find v(xsn.high) at=$&tp*9.15
meas tran high_after find v(xsn.high) at=$&tp*11.5
let dec_before_pd = high_before gt vh
let dec_after_pd = high_after gt vh
print dec_before_pd dec_after_pd

* WAKE-UP KICK
* KICKB low from PD release to the first high decision, high after it, low again in power-down
meas tran t_first_high when v(xsn.high)=$&vh rise=1 td=$&tp*1.35
let t_before = t_first_high - 2n
let t_after = t_first_high + 10n
meas tran kick_before find v(kickbn) at=$&t_before
meas tran kick_after find v(kickbn) at=$&t_after
meas tran kick_late find v(kickbn) at=$&tp*9.15
meas tran kick_pd find v(kickbn) at=$&tp*10.5
let kick_errors = (kick_before gt vh) + (kick_after lt vh) + (kick_late lt vh) + (kick_pd gt vh)
print kick_errors

* EVERY SITE
* Pulse widths and runts that never reach 90% while PD is low, clock edges from release to
* the first pulse, and toggles against low decisions
let ev_min = 1
let ev_max = 0
let runts = 0
let toggle_errors = 0
let lows_total = 0
let arm_min = 100
let arm_max = 0
let clkup = v(clk) gt vh
let clkedge = abs(clkup[1,n-1] - clkup[0,n-2])
let lowpat = v(pat)[1,n-1] lt vh
foreach s n 1 2 3 4
  let up = v(ev$s) gt vh
  let rise = (up[1,n-1] - up[0,n-2]) gt 0.5
  let count = mean(rise)*length(rise)
  let running = v(pd$s)[1,n-1] lt 0.2*vh
  let up10 = v(ev$s) gt 0.2*vh
  let up90 = v(ev$s) gt 1.8*vh
  let rise10 = ((up10[1,n-1] - up10[0,n-2]) gt 0.5)*running
  let rise90 = ((up90[1,n-1] - up90[0,n-2]) gt 0.5)*running
  let runts = runts + abs(mean(rise10) - mean(rise90))*(n-1)
  let k = 1
  while k le count
    meas tran pulse trig v(ev$s) val=$&vh rise=$&k targ v(ev$s) val=$&vh fall=$&k
    meas tran pulse_pd find v(pd$s) when v(ev$s)=$&vh rise=$&k
    let inside = pulse_pd lt vh
    let ev_min = ev_min - inside*(ev_min gt pulse)*(ev_min - pulse)
    let ev_max = ev_max + inside*(pulse gt ev_max)*(pulse - ev_max)
    let k = k + 1
  end
  let phup = v(ph$s) gt vh
  let toggles = mean(abs(phup[1,n-1] - phup[0,n-2])*running)*(n-1)
  let lows = mean(rise*lowpat*running)*(n-1)
  let toggle_errors = toggle_errors + abs(toggles - lows)
  let lows_total = lows_total + lows
  meas tran released when v(pd$s)=$&vh fall=1
  meas tran first_ev when v(ev$s)=$&vh rise=1
  let window = (times gt released)*(times lt first_ev)
  let edges = mean(clkedge*window)*(n-1)
  let arm_min = arm_min - (arm_min gt edges)*(arm_min - edges)
  let arm_max = arm_max + (edges gt arm_max)*(edges - arm_max)
end
let ev_min_ns = ev_min*1e9
let ev_max_ns = ev_max*1e9
print ev_min_ns ev_max_ns runts arm_min arm_max lows_total toggle_errors
.endc
.end
