Alfpump modes: late reference, late clock, output pulled down in regulation

.include ../cells/alfpump.spice

.param iload=10u fclk=10e6 rclk=200 tedge=1n vref=1.2 rref=10k
.param trelease=1u

* CASE
* ref_delay and clock_delay count from PD release; a negative ref_delay has the
* reference up before it. pulldown = 1 runs regulation, the load step, the pull and
* power-down entry.
.param ref_delay=-0.5u clock_delay=0 pulldown=0
.param tref={ref_delay + trelease} tclock={clock_delay > 0 ? trelease + clock_delay : 0}
.param tstep=4.5u tpull=7u tfree=7.3u vpull=2.0 rpull=20
.param tstop={pulldown > 0.5 ? tfree + 30u : trelease + max(ref_delay, 0) + clock_delay + 30u}
.csparam pulldown={pulldown}
.csparam logic_level={vdd/2}
.csparam t_free_watch={tfree + 50n}
.csparam t_release_start={trelease}
.csparam t_release_end={trelease + tedge}

* SUPPLY AND INPUTS
* The reference rises in 200 ns, a bandgap's start-up once its core has latched
VDD vdds 0 {vdd}
VIDD vdds vdd 0
VCLK clks 0 pulse(0 {vdd} {tclock} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clks clk {rclk}
VREFS refs 0 pwl(0 0 {max(tref, 0)} 0 {max(tref, 0) + 200n} {vref})
RREF refs vref {rref}
VPDS pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
RPD pds pd {rclk}

XDUT vdd 0 vout clk vref pd sclk highq alfpump_core
* res_xhigh_po can settle at a false operating point far outside the rails with the
* divider disconnected in power-down, so its nodes start at 0 V
.nodeset v(xdut.xdiv.top)=0 v(xdut.xdiv.t1)=0 v(xdut.xdiv.t2)=0 v(xdut.xdiv.t3)=0 v(xdut.xdiv.t4)=0
+ v(xdut.xdiv.t5)=0 v(xdut.fb)=0 v(xdut.xdiv.b1)=0 v(xdut.xdiv.b2)=0 v(xdut.xdiv.b3)=0

* SEQUENCER RTL IN ICARUS
* As in the start-up bench: thresholds at half the supply, the input delay for the
* clock-stop gate and the output edge for a flop's clock to Q into a gate load
ASEQIN [sclk pd highq] [sclk_d pd_d highq_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n)
ASEQ [sclk_d pd_d highq_d] [ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/alfpump_sequencer.vvp"]
ASEQOUT [ready_d] [ready] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
CREADY ready 0 10f ; a gate input and a short wire
CSCLKPIN sclk 0 1.5f ; clock-stop OR gate input
CHIGHPIN highq 0 3.7f ; gate input and a flop's D

* LOAD
* 100 pF of MIM and the load current, which steps from 0 in the pull-down case
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
VIL vout vil 0
ILOAD vil 0 pwl(0 {pulldown > 0.5 ? 0 : iload} {tstep} {pulldown > 0.5 ? 0 : iload} {tstep + 10n} {iload})

* PULL-DOWN
* A bench switch and 20 ohm to a 2.0 V source take the 100 pF to 2.0 V within 20 ns
VPULLCTL pull 0 pwl(0 0 {tpull} 0 {tpull + tedge} {pulldown} {tfree} {pulldown} {tfree + tedge} 0)
SPULL vout pullmid pull 0 pull_switch
.model pull_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
RPULL pullmid pullsrc {rpull}
VPULL pullsrc 0 {vpull}

.include numerics.inc
.tran 1n {tstop} 0 0.4n
.save v(vout) v(vdd) v(pd) v(ready) v(highq) i(vidd) i(vil) v(pull)
+ v(xdut.xpump.ta) v(xdut.xpump.tb) v(xdut.xpump.nwa) v(xdut.xpump.nwb) v(xdut.ka) v(xdut.kickb)
+ v(xdut.ev) v(xdut.outn) v(xdut.ph) v(xdut.run)

.control
if pulldown < 0.5
  * LATE REFERENCE OR CLOCK
  * Runs on for 300 ns after the first high decision after a low one clears the kick,
  * then until READY if it is still low, as the start-up bench does
  stop when v(xdut.kickb) > $&logic_level
  run
  let t_kick_off = time[length(time) - 1]
  let t_end = t_kick_off + 300n
  delete all
  stop when time > $&t_end
  resume
  if v(ready)[length(time) - 1] < logic_level
    delete all
    stop when v(ready) > $&logic_level
    resume
  end
  let ev = v(xdut.ev)
  let outn = v(xdut.outn)
  let ph = v(xdut.ph)
  let run = v(xdut.run)
  .include decisions.inc
else
  * PULL-DOWN
  * Runs on for 1 us once VOUT is back in its band, counts the decisions up to there,
  * then raises PD and runs 0.5 us more for the charge that returns into VDD
  stop when time > $&t_free_watch
  run
  delete all
  stop when v(vout) > 2.85
  resume
  let t_settled = time[length(time) - 1] + 1u
  delete all
  stop when time > $&t_settled
  resume
  let ev = v(xdut.ev)
  let outn = v(xdut.outn)
  let ph = v(xdut.ph)
  let run = v(xdut.run)
  .include decisions.inc
  let t_pd_entry = time[length(time) - 1] + 10n
  let t_pd_high = t_pd_entry + 1n
  let vdd_level = 2*logic_level
  alter @vpds[pwl] = [ 0 $&vdd_level $&t_release_start $&vdd_level $&t_release_end 0 $&t_pd_entry 0 $&t_pd_high $&vdd_level ]
  let t_end = t_pd_entry + 0.5u
  delete all
  stop when time > $&t_end
  resume
  let ev = v(xdut.ev)
  let outn = v(xdut.outn)
  let ph = v(xdut.ph)
end
.include ready.inc
.include modes.inc
.endc
.end
