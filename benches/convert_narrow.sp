mosnib convert, narrow range: from power-up, 8 DC points

* RANGE
.csparam timing=0
.csparam tstop=38.2u
vrange range_src 0 0

* DC POINTS
* As in the wide deck, two conversions a point, with the change at cycle 8 of the second.
.param lsbn={0.8/1024}
.param n0={(896.7-512)*lsbn} n1={(106.2-512)*lsbn} n2={(655.4-512)*lsbn} n3={(391.6-512)*lsbn}
.param n4={(787.1-512)*lsbn} n5={(227.8-512)*lsbn} n6={(553.3-512)*lsbn} n7={(470.9-512)*lsbn}
.param t0=4.75u ramp=50n
vdiff diff 0 pwl(
+ 0 {n0} {t0+4u} {n0} {t0+4u+ramp} {n1} {t0+8u} {n1} {t0+8u+ramp} {n2}
+ {t0+12u} {n2} {t0+12u+ramp} {n3} {t0+16u} {n3} {t0+16u+ramp} {n4}
+ {t0+20u} {n4} {t0+20u+ramp} {n5} {t0+24u} {n5} {t0+24u+ramp} {n6}
+ {t0+28u} {n6} {t0+28u+ramp} {n7})

.include benches/convert_common.sp
