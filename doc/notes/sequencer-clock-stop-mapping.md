# Clock-stop gate mapped to an isolation cell

The first synthesis of the sequencer against the typical Liberty mapped the clock-stop OR (`clk | ready`) to `sky130_fd_sc_hd__lpflow_inputiso1p_1`, with READY on its data input and the clock on SLEEP. It also left one `clkinv_1` on PD for each of the four flops.

Cause: `abc` picks the smallest cell that has the function, and the lpflow isolation cells are in the library with the rest. They are meant for designs with more than one power domain, and the stock flow's platform lists them as cells not to use, so the layout would have held another gate than the one simulated. The four inverters came from `dfflibmap`, which adds one for each flop's active-low reset, and nothing merged them before `abc`.

Fix: `dfflibmap` and `abc` both run with `-dont_use` on the lpflow and probe cells, and an `opt` pass between them merges the reset inverters. The netlist is now one `or2_0`, one `clkinv_1`, `o21ai_0`, `nand2b_1`, three `dfrtp_1`, one `dfrtn_1` and a `conb_1` tie cell.
