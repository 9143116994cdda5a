# Alfpump

Alfpump is a regulated charge-pump boost macro for the SKY130 process. It raises a 1.62 to 1.98 V supply to a 3.0 V rail for the gates of analog multiplexer and sampling switches. A cross-coupled voltage doubler is regulated by pulse skipping: a StrongARM comparator compares a divided copy of VOUT with a 1.2 V reference on both edges of the 10 MHz clock, and each "low" decision toggles the pump phase once. It draws microamps in regulation and only leakage in power-down, where a PMOS switch holds VOUT at VDD.

```
 CLK --> clock gate --> arming --> edge pulse EV --> decision latch --> phase toggle --> clock drivers --> doubler --> VOUT
  PD --/   (first gate)   (2 flops)   (both edges)        ^                                  (2 x 5 pF MIM)         |
                                          |               |                                                        |
 VREF --+-- 2.5 pF ------------------> StrongARM <--- FB --- divider 6:4, res_xhigh_po, MIM compensated <-- disconnect
                                                                                                                   |
  PD --> level shifter on VOUT --> divider disconnect, PD switch (VOUT to VDD) ------------------------------------+
```

The circuit is hand-written SPICE on the kit's devices, one block a file in `cells/`. The top level `alfpump` only wires the blocks.

## Results

Every figure below is from the schematic (no layout is drawn yet), with junction areas and estimated wire loads, and 100 pF of cap_mim_m3_1 on VOUT. All come from one CI run, `signoff run signoff/alfpump.toml` on commit ce706ad in a clean clone, whose verdict was SIGNOFF OPEN (every failing row is on the pending list). The model's agreement, the sequencer and its flow have no figures yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Mean output, 10 uA | 2.85 to 3.15 V | 3.012 | 3.004 | 3.018 | regulate |
| Mean output, no load | 2.85 to 3.15 V | 3.013 | 3.006 | 3.024 | regulate |
| Lowest output, 0 to 10 uA | at least 2.85 V | 2.996 | 2.994 | 2.993 | regulate |
| Highest output, 0 to 10 uA | at most 3.15 V | 3.029 | 3.015 | 3.049 | regulate |
| Lowest output, mean less 3 sigma of 10 mismatch samples, 10 uA | at least 2.85 V | | 2.945 | | regulate |
| Highest output, mean plus 3 sigma of 10 mismatch samples, 10 uA | at most 3.15 V | | | 3.085 | regulate |
| Ripple, 10 uA | at most 60 mV | 33.0 | 18.3 | 52.5 | regulate |
| Wake-up, PD release to output in band, 10 uA | at most 25 us | 1.46 | 2.87 | 0.91 | regulate |
| Efficiency, 10 uA | at least 50% (65% stretch at tt) | 68.6 | 70.7 | 61.7 | regulate |
| Quiescent current, no load | at most 4 uA (2 uA stretch) | 2.99 | | | regulate |
| Power-down current | at most 200 nA at ff_hot | | | 96 | powerdown |
| Start-up, supply ramp with PD high to output in band, 10 uA | at most 25 us | 1.47 | 2.87 | 0.92 | startup |
| Transfer switch junction bias in wake-up from VOUT = VDD (project row, open) | at most 400 mV | 936 | 911 | 750 | doubler |

Corners: tt is 1.8 V and 27 C, ss_cold is 1.62 V and -40 C with high R and C, ff_hot is 1.98 V and 85 C with low R and C. The bench clock comes through 200 ohm with 1 ns edges and the reference through 10 kohm.

The stretch efficiency of 65% at tt is met (68.6%), and the stretch quiescent current of 2 uA is not (2.99 uA).

Open items, with their figures and reasons, are listed in `signoff/pending`, which CI prints. In short: the transfer switch junctions forward-bias by about 0.9 V in wake-up from VOUT = VDD, the comparator and phase logic spend more charge a decision than their budgets, and the layout, the real-number model, the wake-up sequencer and its flow are not built yet.

## Blocks

| Cell | Contents |
|---|---|
| `alfpump_doubler` | Two 5 pF cap_mim_m3_1 flying capacitors, cross-coupled nfet_g5v0d10v5 charge switches (p-well and deep n-well on VDD), cross-coupled pfet_g5v0d10v5 transfer switches (n-wells on VOUT) |
| `alfpump_clkdrv` | Matched phase split and two plate drivers with about 5 ns plate edges |
| `alfpump_phase` | Clock gate, two-flop arming chain, EV pulse on both clock edges, decision latch, phase toggle |
| `alfpump_cmp` | StrongARM comparator, NMOS input pair |
| `alfpump_divider` | 6:4 res_xhigh_po divider with MIM compensation behind a pfet_g5v0d10v5 disconnect |
| `alfpump_pdsw` | Level shifter on VOUT, PD switch from VOUT to VDD |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Input supply |
| VSS | ground | 0 V | Ground and substrate |
| VOUT | output | 2.85 to 3.15 V | Regulated rail, 0 to 10 uA, 100 pF rail capacitor outside the macro |
| CLK | input | VDD logic | 10 MHz clock |
| VREF | input | 1.2 V | Reference, high impedance, 2.5 pF on chip |
| PD | input | VDD logic | Power-down, active high, asynchronous. Must be high while VDD ramps |

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and the SKY130 kit (sky130A under `$PDK_ROOT`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

    make figures    # the whole circuit at typical, 10 uA and no load, with its figures
    make test       # known-answer runs of the measurements, then every configuration in signoff/, whole (what .ci/run calls)

One bench at one corner: `make bench-doubler CORNER=ff_hot` (benches: regulate, powerdown, startup, doubler, cmp, phase, divider, pdsw).

The last full CI run (commit ce706ad, known-answer tests and `signoff run`) took 938 s on 8 cores.
