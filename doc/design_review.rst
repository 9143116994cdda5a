Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and worked only from the requirements and the plan. A second reading of the plan
added three cases (S1 to S3). After the first circuit landed, the changed plan
(switched transfer-switch wells and the sequencer's interface) was read again
(V1 to V3), and the switched-well circuit chosen for it, with its wake-up kick,
was read by one more reviewer given only the requirements and the changed plan
(W1 to W5). Each row below gives the failing case, its severity, the fix or the
reason there is none yet, and the bench or run that covers it. Rows, figures and
corners are those of ``signoff/alfpump.toml``. The second version of the plan and
the control built for it are in the second table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Switch junctions forward-bias at every toggle, about 0.96 V at ff_hot
       with 1 ns plate edges, and silicon loses that charge to the substrate.
     - serious
     - Plate edges of about 5 ns with both plates moving together, NMOS
       p-wells and deep n-well on VDD. In regulation the peak is under 0.3 V.
       Wake-up is covered by the switched wells (S2, V3).
     - ``doubler_junction`` (regulation, every corner),
       ``doubler_junction_wake`` and ``doubler_junction_ramp`` (wake-up and
       supply ramp, every corner)
   * - R2
     - Quiescent current did not close: a large input pair and a standard-cell
       EV path cost more than 4 uA.
     - serious
     - 3/0.5 um input pair (the 2/0.5 um pair of the plan misses the offset
       target in this kit), toggle clocked on low decisions only.
     - ``cmp_charge``, ``phase_charge`` (open), ``iq``
   * - R3
     - Efficiency had no cost a toggle, and a minimum-delay driver into 4 pF
       gives about 23% at ss_cold.
     - serious
     - Small last stage, plates matched in time, charge a toggle beyond the
       transfer held under 0.54 pC.
     - ``doubler_overhead``, ``efficiency`` at every corner
   * - R4
     - A stale high decision raises READY at wake-up.
     - fatal
     - PD resets the decision latch to low.
     - ``phase_stale_decision``; the stale-decision case of the sequencer
       bench (``sequencer_bench``)
   * - R5
     - No defined state at power-up with PD low during the ramp.
     - fatal
     - PD is held high while VDD ramps, and is the sequencer's reset.
     - ``startup`` (ramp from zero with PD high, the RTL through d_cosim),
       ``sequencer_reset`` (Icarus, RTL and mapped cells), the PD-after-READY
       case of ``sequencer_bench``
   * - R6
     - VDD collapsing with PD low lets FB float to VOUT on the core comparator.
     - serious
     - Disconnect at the VOUT end, driven by a level shifter on VOUT that holds
       its state without VDD.
     - ``pdsw_supply_loss``
   * - R7
     - An asynchronous PD release gives runt EV pulses and a metastable toggle.
     - serious
     - PD blocks CLK at the first gate, a two-flop arming chain passes the
       first edges.
     - ``phase_runts``, ``phase_toggles``, ``phase_arming`` (PD released at
       several phases of the clock)
   * - R8
     - CI had no time margin.
     - serious
     - Regulation window follows the load (12 us at 10 uA, 32 us at no load,
       ``doc/notes/regulate-run-time.md``), faults aimed at short benches. A
       run at 10 uA still takes about 6.5 minutes of a core with the drawn
       blocks extracted, against 3 planned, and CI stays over 30 minutes.
     - CI time in the README; ``ci-time`` in ``signoff/pending``
   * - R9
     - The locked table is of kind models, with no DRC, LVS or extraction.
     - serious
     - Each drawn block gets a configuration of kind analog.
     - ``signoff/alfpump_doubler.toml``, ``signoff/alfpump_clkdrv.toml``,
       ``signoff/alfpump_cmp.toml`` (DRC, LVS, extraction and one row each),
       and the layout keys in ``signoff/alfpump.toml``
   * - R10
     - Kickback was underestimated and unequal on FB and VREF.
     - minor
     - VREF decoupling of 2.5 pF, equal to FB's capacitance.
     - ``cmp_kick`` with the divider and reference impedances
   * - R11
     - The switches are weakest at ff_hot, where their gate drive ends at
       VOUT - VDD.
     - minor
     - Transfer settling checked at every corner.
     - ``doubler_settle``
   * - R12
     - Divider ratio mismatch is about 21 mV at VOUT, 3 sigma.
     - minor
     - Carried in the band.
     - ``divider_ratio_mismatch``
   * - S1
     - The pump cannot reach a threshold 3 sigma high at 1.62 V with low MIM,
       so READY never comes while every row passes.
     - serious
     - Flying capacitors raised to 5 pF, and later to 5.9 pF with 50 um
       transfer switches and 16 um charge switches, once the extracted
       doubler with the switched wells gave 10.0 uA with low MIM.
     - ``doubler_strength_high_threshold`` at every corner, and
       ``doubler_strength_lowcap`` at slow and cold with low MIM
       (``signoff/alfpump_crossing_rows.toml``), which the extracted 5.9 pF
       doubler meets at 12.77 uA. The model's load sweep there gives READY
       at every load from 0 to 10 uA (``doc/model.md``). The larger
       capacitors raise the ripple at ff_hot, where two of ten mismatch
       samples pass 60 mV (listed in ``signoff/pending``).
   * - S2
     - In wake-up from VOUT = VDD the transfer switch junctions forward-bias
       by about 0.9 V, and silicon would lose that charge to the substrate
       through the vertical PNP.
     - serious
     - Each transfer switch in a well of its own, tied to VOUT by a switch
       gated by its own bottom plate and lifted by a 0.3 pF kick in wake-up
       (``doc/notes/doubler-switched-wells.md``, after three recorded
       attempts in ``doc/attempts/``).
     - ``doubler_junction_wake``, ``doubler_junction_ramp``
   * - S3
     - Slow plate edges let the outgoing cross-coupled switches return charge.
     - serious
     - The case holds: with one plate 0.6 ns ahead, ss_cold delivered no charge
       at all. The plates are now driven through matched paths (a pass gate
       matches the phase-split inverter), so they move together. The charge a
       toggle beyond twice the transfer is 0.34 to 0.36 pC over the corners,
       and the transfer reaches 82 to 96% of its ideal value. The auxiliary
       gate-drive pair was not needed.
     - ``doubler_overhead``, ``doubler_strength``
   * - V1
     - The sequencer clocked from the CLK pin switches in power-down, about
       1.45 uA at ff_hot, and d_cosim draws no supply current, so no bench
       would show it.
     - fatal
     - Sequencer clocked from the phase block's gated clock GCLKB, its clock
       held high by an OR gate once READY is set, its synthesised netlist at
       transistor level in ``regulate`` and ``powerdown``. The OR gate's own
       charge is about 0.03 fJ a cycle, but its input pin (1.5 fF) costs the
       GCLKB driver about 5 fJ a cycle, which ``phase_charge`` counts.
     - ``ipd`` at ff_hot and ``iq`` at tt with the synthesised netlist;
       ``ready_wakeup`` and ``ready_startup`` (READY through d_cosim);
       the no-edge-after-READY check of ``sequencer_bench``
   * - V2
     - Sampling HIGH on rising edges only can lock out READY when the
       decisions alternate and every high falls on the other edge.
     - serious
     - Both edges sampled: a falling-edge flop keeps HIGH for the next
       rising edge.
     - The one-edge cases of ``sequencer_bench``; the planted fault
       ``sequencer_rising_edge_only``; the model's load sweep at slow and cold
       (``make model-sweep``, ``doc/model.md``), where the highs fell on one
       edge at five loads and READY came at each. With the 5 pF doubler
       READY did not come from 8.5 to 10 uA with the threshold 3 sigma high
       and low MIM (S1). With 5.9 pF it comes at every load.
   * - V3
     - A well-to-plate switch gated by the other top plate turns on only a
       threshold over VOUT, so the junction still reaches 0.6 to 0.7 V on the
       first toggles.
     - minor
     - The well needs a push that does not wait for a threshold: the kick
       capacitor from a node that rises with the bottom plate.
     - ``doubler_junction_wake`` (wells 0.3 V low at release, first toggle
       included), ``doubler_junction_ramp``
   * - W1
     - The first kick of 0.15 pF raced the plate: the bottom plate jumps in
       its first nanosecond while the top plate is free, and with more well
       capacitance than the schematic had the bias rose to 0.42 to 0.56 V.
     - serious
     - Kick capacitor 0.3 pF with 8 um kick PMOS, both plates held low until
       the arming chain lets the first edge through. With 50 or 100 fF added
       on each well the wake-up bias stays at 253 to 265 mV on the schematic.
     - ``doubler_junction_wake`` on the extracted doubler; ``kick_lead_ns`` in
       the ``clkdrv`` bench
   * - W2
     - KICK cleared by the first high decision while a bottom plate is high
       let the kick node fall through its KICKB pull-down with no plate edge,
       and at 1.98 V and -40 C VOUT forward-biased the well by up to 0.7 V.
     - serious
     - The kick node has no pull-down on KICKB, so it waits for its own plate
       to fall, and the well switch is then fully on.
     - ``doubler_junction_ramp``: the ``startup`` bench runs 300 ns past the
       clearing at every corner, and at tt, 1.98 V, -40 C as a crossing
   * - W3
     - The kick gates' 5 um PMOS, held off with VDD across them in power-down,
       would leak 137 nA at ff_hot with core devices.
     - fatal
     - In power-down the kick node is pulled to VDD and the kick NMOS is off,
       so no kick device has VDD across it.
     - ``ipd`` at ff_hot
   * - W4
     - The kick node's fall was stated as 25 ns, and took 54 ns in the
       reviewer's bench.
     - minor
     - The slow NMOS is now 0.42/3 um, and the note states the fall that the
       doubler bench measures.
     - ``doubler_junction_wake``
   * - W5
     - Once KICK is cleared, a VOUT pulled below about 2.4 V would be pumped
       back without a kick.
     - minor
     - No fix: this needs a load far beyond the 10 uA of the specification.
       The note and the README state it.
     - None; outside the specified load

Second version
--------------

The landed core was read again with its results, by reviewers who ran short
decks of their own beside the sign-off runs (T1 to T12), and the second version of
the plan by one more (U1 to U5). The control built for it, with its sizes
(``doc/notes/control-second-version.md``), was then read by one reviewer given
only the requirements, the plan and that note, who worked cases by hand and in
small decks of generic gates (C1 to C6). Items whose fix belongs to the self-timed
evaluate, the adaptive decision rate or the second power stage are open and
listed in ``signoff/pending``. The modes bench's rows run outside CI, with
``make modes`` (``doc/modes.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - At reltol=1e-3, trtol=0.7 and a 1 ns step a phase flop toggled with its
       clock low in one ff_hot mismatch sample (88.5 mV of ripple), and a
       sequencer flop flipped in a late-clock run. No figure counted decisions.
     - serious
     - Every whole-circuit run counts toggles against low decisions
       (``benches/decisions.inc``), and the decks are back at reltol=1e-4 with
       a 0.4 ns step (``benches/numerics.inc``).
     - ``decisions`` (both loads, every corner), ``decisions_mismatch`` (every
       sample at ss_cold and ff_hot), ``decisions_startup``, and the modes bench's
       toggle rows
   * - T2
     - Ripple with mismatch at ff_hot reaches 60.2 to 63.4 mV in one or two of
       ten samples, 11 mV of it drift while FB relaxes after reconnect.
     - serious
     - Open: the second power stage and the divider's reconnect.
     - ``alfpump-mismatch:ripple:ff_hot`` in ``signoff/pending``
   * - T3
     - At ff, 1.62 V, 85 C the pump gives 9.43 uA at 3.055 V, and READY never
       comes with the threshold 3 sigma high.
     - serious
     - Open: the second power stage.
     - ``alfpump_crossings:spec:doubler_strength_high_threshold`` in
       ``signoff/pending``
   * - T4
     - After READY a VOUT pulled down was pumped back with the junctions
       forward-biased, 0.77 V from 2.0 V at tt.
     - serious
     - A level comparator on every low decision arms the kick while VOUT is
       under 1.455 VDD, and a high decision after a low one clears it.
     - ``modes_junction_recovery`` at tt, ss_cold and ff_hot, and
       ``modes_junction_recovery_cold`` at ff, 1.98 V, -40 C; ``phase_kick``
   * - T5
     - A reference late at PD release gave a first decision high, READY at
       VOUT = VDD and the kick cleared.
     - serious
     - SEEN, set only by a comparator low decision, qualifies HIGH (HIGHQ)
       for READY and for clearing the kick.
     - ``modes_ready_vout_late_reference`` with the reference 0 and 2 us late
       at every corner and 10 us late at tt;
       ``phase_seen``, ``phase_early_high``; the sequencer bench's late
       reference case; the planted fault ``phase_ready_without_low``, aimed
       at ``phase_early_high``
   * - T6
     - With PD low and no clock VOUT sank to VDD - 0.73 V through the PD
       switch with its junction forward.
     - serious
     - The PD switch stays on until the first low decision. A clock that
       stops after READY stays an integration rule in the datasheet.
     - ``modes_headroom_late_clock``
   * - T7
     - The charge switches' n+ drains reached 0.40 to 0.41 V in wake-up at
       ff_hot, and no figure had them.
     - serious
     - The n+ drains are in every junction figure; the plate drivers' pull-down
       is 1.2 um, so the falling plate is slower (``doc/notes/doubler-ndrain-junction.md``).
       Through the supply ramp the top plates rest about 0.41 V under VDD in
       power-down, which is open.
     - ``doubler_junction``, ``doubler_junction_wake``,
       ``doubler_junction_ramp`` (open, ``doc/attempts/``), the modes bench's junction rows
   * - T8
     - Quiescent current 3.43 uA, two thirds of it the RC-timed EV and a
       fixed 20 MHz decision rate; the EV width leaves its window once the
       resistor's temperature coefficient is applied.
     - serious
     - Open: the self-timed evaluate and the adaptive rate.
     - ``phase_charge``, ``cmp_charge``, ``phase-ev-tempco``, ``iq_stretch``
       in ``signoff/pending``
   * - T9
     - The comparator's pair has no dummies and its offset sigma rests on ten
       samples.
     - minor
     - Open: the comparator drawn again.
     - ``cmp_offset_mismatch`` in ``signoff/pending``
   * - T10
     - The comparator's noise is not estimated.
     - minor
     - Open.
     - ``cmp-noise`` in ``signoff/pending``
   * - T11
     - PD entry returns about 117 pC into VDD with a 3.4 mA peak, and the
       model set VOUT to VDD at once.
     - minor
     - Stated in the datasheet from the modes bench.
     - ``modes.q_return_pc`` and ``modes.i_return_peak_ma`` (printed)
   * - T12
     - The strength miss also holds at ff, 1.62 V, -40 C. In the core FB
       reconnects below 0.4 VOUT. The ripple window was unstated.
     - serious
     - Documents name both temperatures, the settling and the window.
     - ``doubler_strength_high_threshold``, ``divider-reconnect``
   * - U1
     - A kick armed by a burst would run in regulation at 1.62 V and cost
       15 points of efficiency.
     - serious
     - The kick is armed by the level against VDD, which regulation never
       reaches at any supply.
     - ``modes_kick_regulation`` (kick edges a toggle, 0), ``efficiency``
   * - U2
     - A kick re-armed by a second low decision leaves the first toggle after
       a droop unprotected.
     - serious
     - The level comparator decides inside the EV of the low decision that
       toggles.
     - ``modes_junction_recovery``; ``phase_kick_lead``
   * - U3
     - A self-timed EV that falls before HIGH has risen clocks a toggle on a
       high decision.
     - serious
     - Open: the self-timed evaluate. The toggle clock is now
       nor(EV, HIGH, RUNB).
     - ``phase_toggles``; ``phase-ev-tempco`` in ``signoff/pending``
   * - U4
     - With the PD switch released at ARMED and the reference late, VOUT sinks
       at 0.1 V/us at 10 uA.
     - serious
     - The switch is held until the first low decision, the divider connects
       at ARM1, and the plates wait for RUN.
     - ``modes_headroom_late_reference``; ``pdsw_release``
   * - U5
     - "READY after a low and then a high" cannot be built from HIGH, which
       PD presets low.
     - serious
     - SEEN from the comparator's OUTN.
     - ``phase_seen``; the sequencer bench's late reference case
   * - C1
     - HIGHQ = nor(LOW, SEENB) pulsed to 1.3 to 1.7 V on the first low decision
       after high ones, which would clear the kick.
     - serious
     - HIGHQ = HIGH and SEEN: HIGH falls one gate after OUTN, SEEN rises two
       gates after it.
     - ``phase_early_high``; ``phase_kick``
   * - C2
     - Releasing the toggle flop's reset at RUN races its clock once EV ends
       on the decision.
     - serious
     - The flop keeps PDB on its reset, and the toggle clock is
       nor(EV, HIGH, RUNB), which RUNB moves only while EV is high.
     - ``phase_first_toggle``, ``phase_hold_before_run``
   * - C3
     - RUN one edge after SEEN released the first plate about 48 ns after
       SEEN, against 50 ns for the switch to turn off.
     - minor
     - RUN two rising edges after SEEN, at least 150 ns.
     - ``phase_run_early``, ``phase_run_late``, ``pdsw_release``
   * - C4
     - The supply tap in 1.2 Mohm units with the second comparator would take
       the power-down current to about 225 nA at ff_hot.
     - serious
     - The tap is 45 Mohm in all, 25 nA at ff_hot in the pdsw bench.
     - ``ipd``, ``phase_ipd``
   * - C5
     - A trip at 2.86 V at 1.98 V leaves recovery toggles near 2.9 V unkicked,
       where the plan reported 0.4 V crossed.
     - serious
     - Held VOUT at tt, 1.98 V and -40 C crosses 0.4 V near 2.82 V on the
       present stage, and the trip is raised to 1.455 VDD (2.88 V). The
       recovery case prints every toggle's bias.
     - ``modes_junction_recovery_cold`` at ff, 1.98 V, -40 C
   * - C6
     - The level comparator's input adds up to 12 fF to FB, outside the
       divider's compensation.
     - minor
     - The divider bench now carries both inputs on FB. Its bottom capacitors
       as drawn leave the error after reconnect within 1.6 mV at VOUT, so they
       stay.
     - ``divider_settle``; the divider bench's FB error 2, 5 and 10 us after
       reconnect

