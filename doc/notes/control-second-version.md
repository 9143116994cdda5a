# Control of the second version: low seen, level-armed kick, PD switch released by the loop

The first control cleared the wake-up kick and raised READY on the first high decision, and released the PD switch with PD itself. A reference that was late, a clock that was late, or a VOUT pulled down after READY then pumped with forward-biased junctions or let VOUT sink. This change ties all three to what the loop has actually seen.

## Low seen

- SEEN is a NOR latch in the phase block: SEEN = nor(PD, SEENB), SEENB = nor(OUTN, SEEN). OUTN is high only while the comparator has decided low inside EV, so the PD preset of the decision latch never sets it. PD clears it. Eight minimum core devices.
- HIGHQ = HIGH and SEEN (a NAND and an inverter), a high decision once a low one has been seen. It goes to the sequencer in place of HIGH and clears the kick. The sequencer's RTL is unchanged, and its input window moves by two gates. On the first low decision HIGH falls one gate after OUTN and SEEN rises two gates after it, so HIGHQ cannot pulse. Built from LOW and SEENB instead, it pulsed to 1.3 to 1.7 V there in the review's decks, which would clear the kick.
- A first decision that is high (reference not yet up) therefore raises neither READY nor clears the kick.

## Pump held until the switch is off

- The divider connects at ARM1, the first flop of the arming chain, one clock edge before the first EV, so the first decision sees a settled FB. ARM1 becomes a dfrbp for its complement.
- The PD switch stays on until SEEN. Its gate comes from a second level shifter on VOUT, driven by SEEN and SEENB, beside the one for the divider disconnect, driven by ARM1 and ARM1B. Both keep their cross-coupled keepers, so with VDD gone both hold their state.
- RUN enables the pump. Two flops clocked on ACLK's rising edge carry SEEN to it, so it rises on the second rising edge after SEEN, at least 150 ns later, against the switch shifter's delay of under 50 ns (pdsw bench). Their clock is nor(ACLKB, RUN), so it stops once RUN is set. RUN takes over the plate drivers' ARMED input, so the first plate edge also waits for it.
- The toggle clock becomes nor(EV, HIGH, RUNB), and the toggle flop keeps PDB on its reset. RUNB moves a clock-to-Q after an EV has started, while EV holds the gate low, so it makes no edge. Releasing the flop's reset at RUN instead would leave a recovery race once EV ends on the decision.
- Low decisions before RUN do not toggle by design and are left out of `toggle_errors`.

## Kick armed by the output's level

- The junction that the kick protects is the transfer switch's p+ over its well. Run without the kick, the doubler bench in regulation with VOUT held gives it at 0.4 V near 2.82 V at tt, 1.98 V and -40 C (413 mV at 2.8 V, 261 mV at 3.0 V, with the 1.2 um plate pull-down), and near 2.73 V at ff, 1.98 V, -40 C. At ff_hot it stays under 0.26 V down to 2.8 V. The plate rises to about 2 VDD, so the point lies near 2 VDD - 1.15 V: about 2.45 V at 1.8 V and 2.1 V at 1.62 V. Under it the kick also holds the charge switches' n+ drains, which read 313 mV at VOUT = 2.0 V at ff_hot with the kick on and over 400 mV without it.
- A second StrongARM, the same `alfpump_cmp` cell, compares FB with VSUP = 0.582 VDD. It trips at VOUT = 1.455 VDD: 2.88 V at 1.98 V, 2.62 V at 1.8 V and 2.36 V at 1.62 V. That is 0.06 V over the hazard at 1.98 V and cold, and 0.065 V under the threshold 3 sigma low (2.945 V), against 3 sigma of its own offset of about 40 to 50 mV at VOUT, so at 1.98 V the two margins only just hold at 3 sigma. At lower supplies both grow.
- Its EV input is the main comparator's OUTN, so it decides only on low decisions, inside the same EV and before the toggle that follows. The first toggle of a droop is protected, and it costs nothing on high decisions.
- Its OUTN sets the kick: KICKB = nor(PD, OUTNL, KICK), KICK = nor(HIGHQ, KICKB). So the kick runs from PD until a high decision after a low one, and again from any low decision that finds VOUT under 1.44 VDD until the next high one. In regulation it stays off at every supply.
- VSUP is a compensated divider on VDD in a new cell `alfpump_suptap`: one res_xhigh_po of 19 Mohm on top and one of 26 Mohm below, about 19 nA at 1.8 V and 25 nA at ff_hot, and 1.5 pF over 0.86 pF of MIM, so that it follows VDD steps and its capacitance roughly matches FB's against the level comparator's kick. The bottom MIM is smaller than the resistor ratio asks, because the resistors' own capacitance to the substrate adds to it (`doc/notes/suptap-string-capacitance.md`). Two long resistors in place of 26 units cut a whole-circuit transient by about a fifth. The tap stays connected in power-down, because a reconnect would settle with a time constant of about 60 us.
- The level comparator's input device adds up to 12 fF to FB. With both comparators' inputs on FB in the divider bench, the divider's bottom capacitors as drawn (15.50 um) already leave the slow error after reconnect under 1.6 mV at VOUT, so they stay.
- The kick does not help the charge switches' n+ drains, which the falling plate takes under VDD. Those must stay under 0.4 V by the doubler's own sizing at every VOUT from VDD up; at ff_hot in regulation they read 0.30 V at 3.0 V and 0.36 V at 2.8 V.

## Ports

| Block | Added | Removed |
|---|---|---|
| `alfpump_phase` | OUTNL, ARM1, ARM1B, SEEN, SEENB, RUN, HIGHQ (in place of HIGH) | HIGH, ARMED |
| `alfpump_pdsw` | ARM1, ARM1B, SEEN, SEENB | PD |
| `alfpump_suptap` | VDD, VSS, VSUP | |
| `alfpump_clkdrv` | ARMED now carries RUN | |
