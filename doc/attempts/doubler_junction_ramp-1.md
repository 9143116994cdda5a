# doubler_junction_ramp, attempt 1: native precharge of the top plates

With the charge switches' n+ drains added to the ramp figure, the startup bench at tt (2 us ramp with PD high, drawn doubler, drivers and comparator, `signoff sim`) read 652 mV at 0.94 us, with VDD at 0.84 V. Nothing charges the top plates during the ramp but the n+ drain junctions themselves, because each charge switch is gated by the other top plate, which lags just as much.

## Change tried

A nfet_05v0_nvt from VDD to each top plate, gated by the opposite kick node (KB for TA, KA for TB), which sits at VDD in power-down and is low in regulation. Body on VSS.

The two trials ran every block from its schematic, in a copy of the tree.

| Native size | Peak VDD - TA or VDD - TB | Where |
|---|---|---|
| none (drawn blocks) | 652 mV | 0.94 us, in the ramp |
| 1/0.9 um | 516 mV | 0.97 us, in the ramp |
| 4/0.9 um, two fingers | 424 mV | 2.30 us, at RUN |

## Result

The ramp peak falls, but both top plates then rest at VDD - 0.41 V through the whole power-down, because the native's threshold rises by about 0.4 V with its source 1.4 V over its body. The figure is a static bias at almost no current, and it stays over 0.4 V until RUN lifts a bottom plate and the cross-coupled switch pulls the other plate to VDD. A device that can hold a top plate at VDD in power-down needs a gate above VDD or a PMOS in the transfer switch's well with its gate on the PD switch's gate, which means a new doubler port and a redrawn well. The native is not in the design.
