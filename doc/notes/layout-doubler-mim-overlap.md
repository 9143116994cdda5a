# Doubler flying capacitors counted twice under the top-plate metal4

The first drawn doubler gave 57.6 uA of pump current at tt on the extracted netlist, against 56.3 uA from the schematic without wire loads and the same clock drivers. The extracted netlist carries 229 fF from BA to TA and from BB to TB as wiring, which is 4.6% of each 5 pF capacitor.

Cause: Magic extracts metal4 over metal3 as overlap capacitance even where capm lies between them. The generator covers every capm unit with metal4 on the top plate, so the whole plate area is counted once by the MIM model and again as metal4 to metal3. In silicon the capm plate shields its own metal4 from the bottom plate. Only the metal4 over the 1.6 um gaps between the units couples to the bottom plate, which we estimate at about 10 fF a capacitor.

Effect: with the two capacitors removed by hand from a copy of the tt deck, the pump current is 54.9 uA instead of 57.6 uA, and settling reads 17.9 mV instead of 20.1 mV. The overhead and the junction figures move by under 1%. The strength row keeps a wide margin, since ss_cold reads 22.1 uA against a minimum of 12 uA.

Fix: none in the layout. Trimming the generator's metal4 to pull the figure down would only change resistance in silicon. We read the extracted doubler figures as about 5% optimistic in pump current.

The kick capacitors have the same term, 13.6 fF from each well (NWA, NWB) to its kick node, or 4.5% of the 0.3 pF. With the two terms removed by hand from copies of the tt and ss_cold decks, the wake-up junction bias drops by about 1 mV, and the other doubler figures do not move. The signed-off wiring figure (751 fF) includes all four terms.

With the 5.9 pF capacitors of 27 um units the term is 269 fF a capacitor. At ss_cold_lowrc and 3.055 V a copy of the crossing deck with it cut to 10 fF gave 11.83 uA against 12.77 uA, 7% less (`doubler-strength-lowcap.md`).
