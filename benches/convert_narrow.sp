mosnib convert, narrow range: from power-up, 8 DC points

* RANGE
.csparam timing=0
.csparam tstop=23.7u
vrange range_src 0 0

* DC POINTS
* As in the wide deck: the first point for conversions 0 and 1, every later one for
* one conversion, each changing at cycle 8 of the conversion before its own.
.param lsbn={0.8/1024}
.param n0={(896.7-512)*lsbn} n1={(106.2-512)*lsbn} n2={(655.4-512)*lsbn} n3={(391.6-512)*lsbn}
.param n4={(787.1-512)*lsbn} n5={(227.8-512)*lsbn} n6={(553.3-512)*lsbn} n7={(470.9-512)*lsbn}
.param t0=4.75u ramp=50n
vdiff diff 0 pwl(
+ 0 {n0} {t0+4u} {n0} {t0+4u+ramp} {n1} {t0+6u} {n1} {t0+6u+ramp} {n2}
+ {t0+8u} {n2} {t0+8u+ramp} {n3} {t0+10u} {n3} {t0+10u+ramp} {n4}
+ {t0+12u} {n4} {t0+12u+ramp} {n5} {t0+14u} {n5} {t0+14u+ramp} {n6}
+ {t0+16u} {n6} {t0+16u+ramp} {n7})

.include benches/convert_common.sp
