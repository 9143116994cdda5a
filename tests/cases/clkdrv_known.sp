Known-answer plate edges for the clock driver figures, worst first

* BA rises at 100, 200, 300 and 400 ns and falls 50 ns later, with straight
* ramps of 2 ns up and 1.5 ns down but for its third toggles: 5 ns up (4 ns
* from 10 to 90 %) and 2.5 ns down (2 ns). BB moves the other way with 1 ns
* ramps and crosses mid-supply 0.7 ns ahead of BA's rise and 0.7 ns behind its
* fall, except at the third toggles, where BB falls 0.2 ns after BA rises and
* rises 1.2 ns after BA falls.

VDRV vdrv 0 1.8
VBA ba 0 pwl(0n 0 100n 0 102n 1.8 150n 1.8
+ 151.5n 0 200n 0 202n 1.8 250n 1.8
+ 251.5n 0 300n 0 305n 1.8 350n 1.8
+ 352.5n 0 400n 0 402n 1.8 450n 1.8
+ 451.5n 0 500n 0)
VBB bb 0 pwl(0n 1.8 99.8n 1.8 100.8n 0 150.95n 0
+ 151.95n 1.8 199.8n 1.8 200.8n 0 250.95n 0
+ 251.95n 1.8 302.2n 1.8 303.2n 0 351.95n 0
+ 352.95n 1.8 399.8n 1.8 400.8n 0 450.95n 0
+ 451.95n 1.8 500n 1.8)

.tran 0.01n 500n
.control
run
.include ../../benches/clkdrv.inc
.endc
.end
