# Comparator offset from unbalanced drain wiring

The first drawn comparator gave 3.48 mV of systematic offset at tt on the extracted netlist. The schematic without wire loads gives 0.41 mV, and the limit is 2 mV.

Cause: the input pair is drawn ABBA with INP outside, so the drainp strips sit at 2.5 um from the axis and the drainn strips at 0.57 um. The drainp track over the pair was 5.3 um long and the drainn track 1.5 um, and drainp reaches its latch NMOS on a metal2 riser while drainn goes straight up on metal1. Extraction put 2.35 fF of wiring on drainp and 1.77 fF on drainn. The pair integrates on these two nodes until the latch NMOS conduct, so a difference in their capacitance acts like a difference at the input.

Fix: both drain tracks were made to span the same strips, with the tail track between them, so each drain track had the tail track on one side. The drains carried 2.57 fF and 2.55 fF, and the offset was -0.88 mV at tt, -1.44 mV at ss_cold and -1.05 mV at ff_hot. The longer drainn track cost about 2.6 fC a decision and 0.25 ns of delay at tt.

The floorplan has since been redrawn for a lighter wire load (layout-cmp-wire-load.md). The same rule holds there in another form. The drain strips of neighbouring A and B halves face each other, so each drain has its own tail strip on one side and the other drain on the other. The drains now carry 1.88 fF and 1.90 fF, and the offset is -0.89 mV at tt, -0.34 mV at ss_cold and -1.05 mV at ff_hot.
