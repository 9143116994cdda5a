.subckt alfpump_cmp VDD VSS INP INN EV OUTP OUTN

* TAIL
XMT tail EV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the pair integrates at low overdrive

* INPUT PAIR
XMINP drainp INP tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.3 mV threshold sigma each, 21 fC of the charge a decision
XMINN drainn INN tail VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMINP

* CROSS-COUPLED LATCH
* The pair's drains have no reset device. The latch NMOS lift them to about VDD - Vth,
* so each latch NMOS threshold sets both where its drain starts and where it conducts,
* and its share of the offset drops by 40%. This also saves 4 fC a decision. Both
* drains end every decision at 0 V, so no decision leaves a trace in the next.
XMLNP latchp latchn drainp VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ 26 mV sigma, 1.3 mV at the input
XMLNN latchn latchp drainn VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.2 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ matched to XMLNP
XMLPP latchp latchn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, conducts only once the decision is made
XMLPN latchn latchp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* RESET
XMRLP latchp EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the reset lasts about 40 ns
XMRLN latchn EV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* OUTPUT INVERTERS
XMBNP OUTP latchp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one 2.3 fF NAND input
XMBPP OUTP latchp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBNN OUTN latchn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMBPN OUTN latchn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends alfpump_cmp
