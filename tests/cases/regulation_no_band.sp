Regulation figures from an output that never enters its band

* The same waveforms as regulation_known.sp, 200 mV lower: the output never
* reaches 2.85 V, so there is no wake-up and no regulation window to measure.
.param vdd=1.8 iload=10u

VDD vdd 0 {vdd}
IDD vdd 0 5u
IPUMP vdd 0 pulse(0 1m 2.2395u 1n 1n 9n 0.5u)
VPD pd 0 pwl(0 1.8 1u 1.8 1.001u 0)
VOUT vout 0 pwl(0 1.8 1u 1.8 2u 2.8 2.24u 2.78
+ 2.25u 2.82 2.74u 2.78 2.75u 2.82 3.24u 2.78 3.25u 2.82 3.74u 2.78 3.75u 2.82 4.24u 2.78
+ 4.25u 2.82 4.74u 2.78 4.75u 2.82 5.24u 2.78 5.25u 2.82 5.74u 2.78 5.75u 2.82 6.24u 2.78
+ 6.25u 2.82 6.74u 2.78 6.75u 2.82 7.24u 2.78 7.25u 2.82 7.74u 2.78 7.75u 2.82 8.24u 2.78
+ 8.25u 2.82 8.74u 2.78 8.75u 2.82 9.24u 2.78 9.25u 2.82 9.74u 2.78 9.75u 2.82 10u 2.8)
VIL vout vil 0
ILOAD vil 0 {iload}

.tran 1n 10u 0 1n
.include ../../benches/regulation.inc
.end
