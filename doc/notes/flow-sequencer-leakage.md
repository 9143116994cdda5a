# Sequencer flow added large clock and port buffers

The first run of the sequencer through the stock flow placed 18 cells, four of them flops. The clock tree had three clkbuf_16, HIGH, PD and READY each had a clkdlybuf4s15_1, and hold repair added two dlygate4sd3_1. In the kit's fast Liberty at 1.95 V and 100 C the clock and port buffers alone leak about 150 nW, where the four flops leak 141 nW. Every one of these cells stays powered in power-down, where the sequencer's share of the 200 nA limit is 40 nA.

Cause: the tree builder chose its buffers from the whole library, and the placer buffers every port by default. The clock had one uncertainty of 0.2 ns for setup and hold alike.

Fix: the flow leaves the ports unbuffered, since they connect to the phase block beside the sequencer, and builds the tree from clkbuf_1 only. The hold uncertainty is now 0.05 ns, and hold repair adds no cell. The routed block has 13 cells, four of them clkbuf_1 in the tree, with a setup slack of 34.6 ns and a hold slack of 0.16 ns over the slow and fast corners. The sequencer's real leakage is judged at transistor level in the power-down bench, not from Liberty.
