mosnib convert, narrow range: from power-up, 7 DC points, then a change to the wide range and one wide point

* RANGE
* Narrow from reset, wide from the middle of conversion 7, as the wide deck's
* change in the other direction.
.csparam timing=0
.csparam tstop=25.7u
vrange range_src 0 pwl(0 0 20.75u 0 20.7505u {vdd})

* DC POINTS
* As in the wide deck: the first point for conversions 0 and 1, every later one for
* one conversion, each changing at cycle 8 of the conversion before its own. The
* wide deck converts the eighth narrow point after its own range change.
.param lsbn={0.8/1024} lsbw={1.6/1024}
.param n0={(896.7-512)*lsbn} n2={(655.4-512)*lsbn} n3={(391.6-512)*lsbn} n4={(787.1-512)*lsbn}
.param n5={(227.8-512)*lsbn} n6={(553.3-512)*lsbn} n7={(470.9-512)*lsbn}

* The last narrow point is held for conversion 8, the first in the wide range, so
* the first flagged wide code tracks from it to near the bottom of the range.
.param w1={(72.6-512)*lsbw}
.param t0=4.75u ramp=50n
vdiff diff 0 pwl(
+ 0 {n0} {t0+4u} {n0} {t0+4u+ramp} {n2} {t0+6u} {n2} {t0+6u+ramp} {n3}
+ {t0+8u} {n3} {t0+8u+ramp} {n5} {t0+10u} {n5} {t0+10u+ramp} {n6}
+ {t0+12u} {n6} {t0+12u+ramp} {n7} {t0+14u} {n7} {t0+14u+ramp} {n4}
+ {t0+18u} {n4} {t0+18u+ramp} {w1})

.include benches/convert_common.sp
