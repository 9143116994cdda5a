# HIGH moving earlier than the sequencer's constraints allowed

The sequencer's first constraints gave HIGH an input delay of 3 to 15 ns after each clock edge, as planned. The model bench measures the delay from a CLK pin edge to HIGH on the transistors: 1.90 to 2.28 ns at tt, 1.37 to 1.61 ns at ff_hot and 3.1 to 4.1 ns at slow and cold with low MIM. The EV pulse starts about 0.8 to 1.1 ns after the edge and the comparator decides within about 1 ns, so HIGH comes well inside the first 3 ns.

The sampling edge of the sequencer is the opposite CLK edge, and the flops on the same edge see HIGH move more than a nanosecond after their clock, so no path failed. The flow would still have timed hold against a window that the circuit does not keep.

Fix: the constraints take the minimum as 1 ns and keep 15 ns as the maximum, and the flow's hold slack is judged against that.
