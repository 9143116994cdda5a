Regulation figures with a single pump period in the window

* PD falls at 1.0005 us. VOUT ramps from VDD at 1 us to 3.02 V at 2 us, entering
* the band at 1.86066 us, holds until 5 us, then falls to 2.98 V at 9 us and holds
* to the end. The window from 3.86066 us has a mean of 3.000447 V, 40 mV of ripple
* and a single downward crossing of its mean, so no power window exists and the
* power figures must not be printed.
.param vdd=1.8 iload=10u

VDD vdd 0 {vdd}
IDD vdd 0 5u
VPD pd 0 pwl(0 1.8 1u 1.8 1.001u 0)
VOUT vout 0 pwl(0 1.8 1u 1.8 2u 3.02 5u 3.02 9u 2.98 10u 2.98)
VIL vout vil 0
ILOAD vil 0 {iload}

.tran 1n 10u 0 1n
.include ../../benches/regulation.inc
.end
