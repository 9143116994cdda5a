Known-answer plate edges for the clock driver figures, worst last

* The same plates as clkdrv_known.sp with the worse edges second: the third
* BA toggles take 2.5 ns up (2 ns from 10 to 90 %) and 5 ns down (4 ns), and BB
* falls 1.2 ns before BA rises and rises 0.2 ns before BA falls.

VDRV vdrv 0 1.8
VBA ba 0 pwl(0n 0 100n 0 102n 1.8 150n 1.8
+ 151.5n 0 200n 0 202n 1.8 250n 1.8
+ 251.5n 0 300n 0 302.5n 1.8 350n 1.8
+ 355n 0 400n 0 402n 1.8 450n 1.8
+ 451.5n 0 500n 0)
VBB bb 0 pwl(0n 1.8 99.8n 1.8 100.8n 0 150.95n 0
+ 151.95n 1.8 199.8n 1.8 200.8n 0 250.95n 0
+ 251.95n 1.8 299.55n 1.8 300.55n 0 351.8n 0
+ 352.8n 1.8 399.8n 1.8 400.8n 0 450.95n 0
+ 451.95n 1.8 500n 1.8)

.tran 0.01n 500n
.control
run
.include ../../benches/clkdrv.inc
.endc
.end
