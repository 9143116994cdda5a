Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and worked only from the requirements and the plan. A second reading of the plan
added three cases (S1 to S3). Each row below gives the failing case, its
severity, the fix or the reason there is none yet, and the bench or run that
covers it. Rows, figures and corners are those of ``signoff/alfpump.toml``.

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
     - Plate edges of about 5 ns (5.0 ns at tt, 6.2 ns at ff_hot in the
       doubler bench) with both plates moving together, NMOS p-wells and deep
       n-well on VDD. In regulation the peak is under 0.3 V. In wake-up from
       VOUT = VDD it is not fixed (see S2).
     - ``doubler_junction`` (regulation, every corner),
       ``doubler_junction_wake`` and ``doubler_junction_ramp`` (wake-up and
       supply ramp, open)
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
     - ``phase_stale_decision``; the sequencer case is not built yet
   * - R5
     - No defined state at power-up with PD low during the ramp.
     - fatal
     - PD is held high while VDD ramps, and is the sequencer's reset.
     - ``startup`` (ramp from zero with PD high); the Icarus reset test is not
       built yet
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
     - Regulation window follows the load (22 us at 10 uA, 50 us at no load),
       faults aimed at the short doubler bench.
     - CI time in the README
   * - R9
     - The locked table is of kind models, with no DRC, LVS or extraction.
     - serious
     - Each drawn block gets a configuration of kind analog.
     - Not built yet: the layout items stand in ``signoff/pending``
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
     - Flying capacitors raised to 5 pF. With the threshold at 3.055 V the
       pump gives 15.4 uA at ss_cold, and 11.2 uA with low MIM, against the
       10.5 uA that the load and divider take.
     - ``doubler_strength_high_threshold`` at every corner. The low-MIM case
       is a crossing run outside CI: the doubler bench at ss_cold and
       vout = 3.055, with the kit's low capacitor parameters put in its deck
       by hand.
   * - S2
     - In wake-up from VOUT = VDD the transfer switch junctions forward-bias
       by about 0.9 V, and silicon would lose that charge to the substrate
       through the vertical PNP.
     - serious
     - Not fixed. A bulk-switched n-well or a stronger gate drive in wake-up is
       a change of architecture and needs its own review.
     - ``doubler_junction_wake``, ``doubler_junction_ramp`` (open)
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
