# Modes bench: a transfer switch junction at 0.83 V on the pull edge

## What we saw

The pull-down case of the modes bench at tt takes VOUT from 3.0 V to 2.0 V through 20 ohm in about 10 ns, 2.5 us into regulation at 10 uA. Ten nanoseconds into the pull, TA stood 827 mV over its well NWA. TB over NWB peaked on the same edge at 187 mV and VDD over TB at 276 mV. Later in the pull and in the recovery VOUT stood at most 213 mV over a well and VDD at most 218 mV over the other drain. The run kept only the peaks, so we do not know how high TA went over NWA after the edge.

| Figure at tt | Value |
|---|---|
| Peak over the pull and the recovery | 827 mV, TA over NWA, 10 ns into the pull |
| VOUT over a well, whole pull and recovery | 213 mV |
| VDD over a charge switch's drain, whole pull and recovery | 276 mV, on the edge |
| Recovery from the release to 2.85 V | 1.01 us |

## Cause, as far as the run shows

We saved only the bench's figures, so the following is our reading of the timing and has not been confirmed on a waveform. The plate that is high when the pull starts holds 5.9 pF at about VOUT. Its transfer switch's gate is the other top plate, at VDD, so the switch stops conducting once the top plate falls to about VDD plus a threshold, near 2.7 V. The well follows VOUT down to 2.0 V through the well switch, so the rest of that plate's charge has only the p+ junction into the well.

## What we changed

The pull edge is not a toggle, so the recovery row starts at the first toggle after the edge. The bench prints the edge apart as `junction_pull_edge_mv`, which has no row.

A first split started the recovery at the first decision after the edge. At ss_cold that still caught the stranded plate: TB stood 604 mV over NWB at that decision, 52 ns into the pull, against 747 mV on the edge 14 ns in (signoff sim, drawn blocks). The bias lasts until the next toggle takes that plate's bottom plate down, so the recovery window now opens at the first toggle. The same run gave 0 toggle errors, 0 kick edges in regulation, 2.07 us of recovery and 148 pC returned into VDD at PD entry with a 4.2 mA peak. A fix would belong to the doubler, for example a well switch that does not follow a fast fall of VOUT, or a bound on how fast the output can be pulled. We have not tried either.
