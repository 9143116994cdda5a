Clock driver plate edge from a plate that stops short of 90 %

* The plates of clkdrv_known.sp with BA topping out at 1.5 V from its third
* toggle on, so its third rise never reaches the upper level.

VDRV vdrv 0 1.8
VBA ba 0 pwl(0n 0 100n 0 102n 1.8 150n 1.8
+ 151.5n 0 200n 0 202n 1.8 250n 1.8
+ 251.5n 0 300n 0 305n 1.5 350n 1.5
+ 352.5n 0 400n 0 402n 1.5 450n 1.5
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
