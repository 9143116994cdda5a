Alfpump phase logic with power-down released across the clock period

.include ../cells/alfpump_phase.spice
.include ../cells/alfpump_cmp.spice
.include ../cells/alfpump_clkdrv.spice

.param fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10e3
.param tp={1/fclk} vsup={15/26*vdd}
.csparam tp={1/fclk}

* ONE SITE
* The block with the comparator it clocks, the level comparator on its OUTN, the
* clock drivers it feeds and the power-down switch gates it drives
.subckt phase_site VDD VDDB VSS CLK PD INP INN INPL INNL EV PH KICKB SEEN RUN HIGHQ GCLKB BA BB
XDUT VDD VSS CLK PD OUTP OUTN OUTNL EV PH ARM1 ARM1B RUN KICKB SEEN SEENB GCLKB HIGHQ alfpump_phase
XCMP VDDB VSS INP INN EV OUTP OUTN alfpump_cmp
XLVL VDDB VSS INPL INNL OUTN OUTPL OUTNL alfpump_cmp

* SEQUENCER PINS
CSCLKPIN GCLKB VSS 1.5f ; clock-stop OR gate input
CHIGHPIN HIGHQ VSS 3.7f ; gate input and a flop's D

* POWER-DOWN SWITCH GATES
* SEENB drives two shifter inputs there, the switch shifter and the gate pull-down
XGARM1 VSS ARM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGARM1B VSS ARM1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGSEEN VSS SEEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGSEENB1 VSS SEENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGSEENB2 VSS SEENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK DRIVERS
XDRV VDDB VSS PH PD RUN KICKB BA BB KA KB alfpump_clkdrv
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
* Rising edges at 0.1 periods, falling edges at 0.6
VCLK clks 0 pulse(0 {vdd} {0.1*tp} {tedge} {tedge} {tp/2-tedge} {tp})
RCLK clks clk {rclk}

* DECISIONS
* PAT high asks for a high decision. It moves between pulses. Every decision is high
* from release to 3.35 periods, as with a late reference, then come lows and highs in
* runs of one and two. The comparator sees FB 50 mV over or under the reference.
.param dh=50m
VPAT pat 0 pwl(0 {vdd}
+ {3.35*tp} {vdd} {3.36*tp} 0 {4.35*tp} 0 {4.36*tp} {vdd}
+ {4.85*tp} {vdd} {4.86*tp} 0 {5.85*tp} 0 {5.86*tp} {vdd}
+ {6.35*tp} {vdd} {6.36*tp} 0 {6.85*tp} 0 {6.86*tp} {vdd}
+ {7.35*tp} {vdd} {7.36*tp} 0 {8.35*tp} 0 {8.36*tp} {vdd}
+ )
VFB fbs 0 pwl(0 {vref+dh}
+ {3.35*tp} {vref+dh} {3.36*tp} {vref-dh} {4.35*tp} {vref-dh} {4.36*tp} {vref+dh}
+ {4.85*tp} {vref+dh} {4.86*tp} {vref-dh} {5.85*tp} {vref-dh} {5.86*tp} {vref+dh}
+ {6.35*tp} {vref+dh} {6.36*tp} {vref-dh} {6.85*tp} {vref-dh} {6.86*tp} {vref+dh}
+ {7.35*tp} {vref+dh} {7.36*tp} {vref-dh} {8.35*tp} {vref-dh} {8.36*tp} {vref+dh}
+ )
RFB fbs fb {rclk}
VREFS refs 0 {vref}
RREF refs ref {rref}
XCREF ref 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* KICK LEVEL
* The level comparator's input sits 50 mV under VSUP on the first low decisions, as
* at wake-up, and again on the low decision at 6.6 periods, and 50 mV over it elsewhere
VFBL fbls 0 pwl(0 {vsup+dh}
+ {3.35*tp} {vsup+dh} {3.36*tp} {vsup-dh} {4.35*tp} {vsup-dh} {4.36*tp} {vsup+dh}
+ {6.35*tp} {vsup+dh} {6.36*tp} {vsup-dh} {6.85*tp} {vsup-dh} {6.86*tp} {vsup+dh}
+ )
RFBL fbls fbl {rclk}
VSUPS vsups 0 {vsup}
RSUP vsups vsupl {rclk}

* POWER-DOWN
* Site 1 leaves power-down just before a rising clock edge, sites 2 to 4 around a falling
* edge, where the gated clock can start with a runt, and site n in mid phase.
* All enter power-down again holding a stale high decision and leave it together.
VPDn pdsn 0 pwl(0 {vdd} {1.35*tp} {vdd} {1.35*tp+tedge} 0 {11.2*tp} 0 {11.2*tp+tedge} {vdd} {13.3*tp} {vdd} {13.3*tp+tedge} 0)
VPD1 pds1 0 pwl(0 {vdd} {1.095*tp} {vdd} {1.095*tp+tedge} 0 {11.2*tp} 0 {11.2*tp+tedge} {vdd} {13.3*tp} {vdd} {13.3*tp+tedge} 0)
VPD2 pds2 0 pwl(0 {vdd} {1.589*tp} {vdd} {1.589*tp+tedge} 0 {11.2*tp} 0 {11.2*tp+tedge} {vdd} {13.3*tp} {vdd} {13.3*tp+tedge} 0)
VPD3 pds3 0 pwl(0 {vdd} {1.597*tp} {vdd} {1.597*tp+tedge} 0 {11.2*tp} 0 {11.2*tp+tedge} {vdd} {13.3*tp} {vdd} {13.3*tp+tedge} 0)
VPD4 pds4 0 pwl(0 {vdd} {1.603*tp} {vdd} {1.603*tp+tedge} 0 {11.2*tp} 0 {11.2*tp+tedge} {vdd} {13.3*tp} {vdd} {13.3*tp+tedge} 0)

* SITES
RPDn pdsn pdn {rclk}
XSn vddn vddb 0 clk pdn fb ref fbl vsupl evn phn kickbn seenn runn highqn gclkbn ban bbn phase_site
RPD1 pds1 pd1 {rclk}
XS1 vdd vddb 0 clk pd1 fb ref fbl vsupl ev1 ph1 kickb1 seen1 run1 highq1 gclkb1 ba1 bb1 phase_site
RPD2 pds2 pd2 {rclk}
XS2 vdd vddb 0 clk pd2 fb ref fbl vsupl ev2 ph2 kickb2 seen2 run2 highq2 gclkb2 ba2 bb2 phase_site
RPD3 pds3 pd3 {rclk}
XS3 vdd vddb 0 clk pd3 fb ref fbl vsupl ev3 ph3 kickb3 seen3 run3 highq3 gclkb3 ba3 bb3 phase_site
RPD4 pds4 pd4 {rclk}
XS4 vdd vddb 0 clk pd4 fb ref fbl vsupl ev4 ph4 kickb4 seen4 run4 highq4 gclkb4 ba4 bb4 phase_site

* The kit's flops switch within one default time step, so the truncation error is held tighter.
* With the drawn comparator in the bench the step is also held to 0.4 ns, as in the
* whole-circuit benches, because its latch regenerates in under a nanosecond.
.option klu trtol=0.5
.tran 2n {13.6*tp} 0 0.4n
.save v(vdd) v(clk) v(pat) i(vddn) v(xsn.xdut.high) v(kickbn) v(ban) v(bbn)
+ v(evn) v(phn) v(pdn) v(seenn) v(runn) v(highqn) v(gclkbn)
+ v(ev1) v(ph1) v(pd1) v(seen1) v(run1) v(highq1) v(gclkb1)
+ v(ev2) v(ph2) v(pd2) v(seen2) v(run2) v(highq2) v(gclkb2)
+ v(ev3) v(ph3) v(pd3) v(seen3) v(run3) v(highq3) v(gclkb3)
+ v(ev4) v(ph4) v(pd4) v(seen4) v(run4) v(highq4) v(gclkb4)

.control
run
let vdd_run = v(vdd)[0]
let vh = vdd_run/2
let n = length(time)
let times = time
let times = times[1,n-1]

* POWER-DOWN CURRENT
* One whole period with PD high after a run, clock running
meas tran ipd_avg avg i(vddn) from=$&tp*12 to=$&tp*13
let ipd_na = -ipd_avg*1e9
print ipd_na

* CHARGE PER EDGE
* Two whole periods of high decisions, latch already high, no toggle
meas tran iq_avg avg i(vddn) from=$&tp*9 to=$&tp*11
let q_edge_fc = -iq_avg*tp/2*1e15
print q_edge_fc

* NOMINAL PULSE
meas tran ev_after_rise trig v(evn) val=$&vh rise=1 td=$&tp*9 targ v(evn) val=$&vh fall=1 td=$&tp*9
meas tran ev_after_fall trig v(evn) val=$&vh rise=2 td=$&tp*9 targ v(evn) val=$&vh fall=2 td=$&tp*9
let ev_width_ns = (ev_after_rise + ev_after_fall)/2*1e9
print ev_width_ns

* DECISION LATCH AROUND POWER-DOWN
meas tran high_before find v(xsn.xdut.high) at=$&tp*11.15
meas tran high_after find v(xsn.xdut.high) at=$&tp*13.5
let dec_before_pd = high_before gt vh
let dec_after_pd = high_after gt vh
print dec_before_pd dec_after_pd

* KICK LATCH
* KICKB is low from PD through the high decisions before any low one and the first lows,
* high from the first HIGHQ on, also through lows that find the level over its trip,
* low again after the low decision at 6.6 periods that finds it under, high after the
* next high decision, and low in power-down
meas tran t_first_highq when v(highqn)=$&vh rise=1 td=$&tp*1.35
let t_before = t_first_highq - 2n
let t_after = t_first_highq + 10n
meas tran kick_pd_start find v(kickbn) at=$&tp*1.0
meas tran kick_early find v(kickbn) at=$&tp*3.3
meas tran kick_before find v(kickbn) at=$&t_before
meas tran kick_after find v(kickbn) at=$&t_after
meas tran kick_over find v(kickbn) at=$&tp*5.8
meas tran kick_under find v(kickbn) at=$&tp*7.05
meas tran kick_cleared find v(kickbn) at=$&tp*7.3
meas tran kick_over2 find v(kickbn) at=$&tp*8.5
meas tran kick_late find v(kickbn) at=$&tp*11.15
meas tran kick_pd find v(kickbn) at=$&tp*12.5
let kick_errors = (kick_pd_start gt vh) + (kick_early gt vh) + (kick_before gt vh) + (kick_after lt vh)
let kick_errors = kick_errors + (kick_over lt vh) + (kick_under gt vh) + (kick_cleared lt vh)
let kick_errors = kick_errors + (kick_over2 lt vh) + (kick_late lt vh) + (kick_pd gt vh)
print kick_errors

* KICK AHEAD OF THE PLATE
* On the low decision at 6.6 periods KICKB must fall before the rising plate
meas tran t_kick_set when v(kickbn)=$&vh fall=1 td=$&tp*6.55
meas tran t_ba when v(ban)=$&vh cross=1 td=$&tp*6.55
meas tran t_bb when v(bbn)=$&vh cross=1 td=$&tp*6.55
let t_plates = t_ba + 5n
meas tran ba_after find v(ban) at=$&t_plates
let ba_rises = ba_after gt vh
let t_plate_rise = ba_rises*t_ba + (1 - ba_rises)*t_bb
let kick_margin_ns = (t_plate_rise - t_kick_set)*1e9
print kick_margin_ns

* EVERY SITE
* Pulse widths and runts that never reach 90% while PD is low, clock edges from release to
* the first pulse, toggles against the low decisions once RUN is set, the release sequence
* and HIGHQ's delay after the sequencer's clock
let ev_min = 1
let ev_max = 0
let runts = 0
let toggle_errors = 0
let lows_total = 0
let arm_min = 100
let arm_max = 0
let highq_early_max = 0
let seen_errors = 0
let run_edges_min = 100
let run_edges_max = 0
let early_toggles = 0
let first_toggle_errors = 0
let highq_delay_min = 1
let highq_delay_max = 0
let highq_crossings = 0
let clkup = v(clk) gt vh
let clkedge = abs(clkup[1,n-1] - clkup[0,n-2])
let clkrise = (clkup[1,n-1] - clkup[0,n-2]) gt 0.5
let lowpat = v(pat)[1,n-1] lt vh
meas tran t_first_lowpat when v(pat)=$&vh fall=1
foreach s n 1 2 3 4
  let up = v(ev$s) gt vh
  let rise = (up[1,n-1] - up[0,n-2]) gt 0.5
  let fall = (up[0,n-2] - up[1,n-1]) gt 0.5
  let count = mean(rise)*length(rise)
  let running = v(pd$s)[1,n-1] lt 0.2*vh
  let runup = v(run$s)[1,n-1] gt vh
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
  let phedge = abs(phup[1,n-1] - phup[0,n-2])
  let toggles = mean(phedge*running)*(n-1)
  let lows = mean(fall*lowpat*running*runup)*(n-1)
  let toggle_errors = toggle_errors + abs(toggles - lows)
  let lows_total = lows_total + lows
  meas tran released when v(pd$s)=$&vh fall=1
  meas tran first_ev when v(ev$s)=$&vh rise=1
  let window = (times gt released)*(times lt first_ev)
  let edges = mean(clkedge*window)*(n-1)
  let arm_min = arm_min - (arm_min gt edges)*(arm_min - edges)
  let arm_max = arm_max + (edges gt arm_max)*(edges - arm_max)

  * High decisions before the first low one raise neither SEEN nor HIGHQ
  meas tran first_low_ev when v(ev$s)=$&vh rise=1 td=$&t_first_lowpat
  meas tran highq_peak max v(highq$s) from=$&released to=$&first_low_ev
  meas tran seen_peak max v(seen$s) from=$&released to=$&first_low_ev
  let highq_early_max = highq_early_max + (highq_peak gt highq_early_max)*(highq_peak - highq_early_max)
  let seen_errors = seen_errors + (seen_peak gt vh)

  * The first low decision sets SEEN inside its pulse, and SEEN holds until PD
  meas tran t_seen when v(seen$s)=$&vh rise=1 td=$&released
  let seen_late = first_low_ev + 0.2*tp
  let seen_errors = seen_errors + (t_seen gt seen_late)
  meas tran seen_held min v(seen$s) from=$&seen_late to=$&tp*11.15
  meas tran seen_pd find v(seen$s) at=$&tp*12.5
  let seen_errors = seen_errors + (seen_held lt vh) + (seen_pd gt vh)

  * RUN on the second rising clock edge after SEEN, and no toggle before it
  meas tran t_run when v(run$s)=$&vh rise=1 td=$&released
  let window = (times gt t_seen)*(times lt t_run)
  let run_edges = mean(clkrise*window)*(n-1)
  let run_edges_min = run_edges_min - (run_edges_min gt run_edges)*(run_edges_min - run_edges)
  let run_edges_max = run_edges_max + (run_edges gt run_edges_max)*(run_edges - run_edges_max)
  let window = (times gt released)*(times lt t_run)
  let early_toggles = early_toggles + mean(phedge*window)*(n-1)

  * The first decision that ends after RUN is low and toggles once
  meas tran run_ev_end when v(ev$s)=$&vh fall=1 td=$&t_run
  let first_end = run_ev_end + 0.25*tp
  let window = (times gt t_run)*(times lt first_end)
  let first_toggle_errors = first_toggle_errors + abs(mean(phedge*window)*(n-1) - 1)

  * Each HIGHQ crossing while PD is low, against the last GCLKB edge before it
  let hqup = v(highq$s) gt vh
  let hqcount = mean(abs(hqup[1,n-1] - hqup[0,n-2]))*(n-1)
  let k = 1
  while k le hqcount
    meas tran t_hq when v(highq$s)=$&vh cross=$&k
    meas tran hq_pd find v(pd$s) at=$&t_hq
    let t_look = t_hq - 0.45*tp
    meas tran t_sclk when v(gclkb$s)=$&vh cross=1 td=$&t_look
    let delay = t_hq - t_sclk
    let inside = hq_pd lt 0.2*vh
    let highq_crossings = highq_crossings + inside
    let highq_delay_min = highq_delay_min - inside*(highq_delay_min gt delay)*(highq_delay_min - delay)
    let highq_delay_max = highq_delay_max + inside*(delay gt highq_delay_max)*(delay - highq_delay_max)
    let k = k + 1
  end
end
let ev_min_ns = ev_min*1e9
let ev_max_ns = ev_max*1e9
let highq_early_pct = highq_early_max/vdd_run*100
let highq_delay_min_ns = highq_delay_min*1e9
let highq_delay_max_ns = highq_delay_max*1e9
print ev_min_ns ev_max_ns runts arm_min arm_max lows_total toggle_errors
print highq_early_pct seen_errors run_edges_min run_edges_max early_toggles first_toggle_errors
print highq_crossings highq_delay_min_ns highq_delay_max_ns
.endc
.end
