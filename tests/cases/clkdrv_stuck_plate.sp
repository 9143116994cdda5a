Clock driver rising-plate lead with BB stuck high

* The plates of clkdrv_known.sp with BB held at the supply, so it has no
* falling edge to compare with BA.

VDRV vdrv 0 1.8
VBA ba 0 pwl(0n 0 100n 0 102n 1.8 150n 1.8
+ 151.5n 0 200n 0 202n 1.8 250n 1.8
+ 251.5n 0 300n 0 305n 1.8 350n 1.8
+ 352.5n 0 400n 0 402n 1.8 450n 1.8
+ 451.5n 0 500n 0)
VBB bb 0 pwl(0n 1.8 500n 1.8)

.tran 0.01n 500n
.control
run
.include ../../benches/clkdrv.inc
.endc
.end
