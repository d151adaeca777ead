mosnib convert, wide range: from power-up, 7 DC points, then a change to the narrow range and one narrow point

* RANGE
* Wide from reset, narrow from the middle of conversion 7, so conversion 8 is the
* first after a range change and must not raise DONE, and conversion 9 gives the
* first flagged narrow code.
.csparam timing=1
.csparam tstop=25.7u
vrange range_src 0 pwl(0 {vdd} 20.75u {vdd} 20.7505u 0)

* DC POINTS
* Conversion 0 raises no DONE, so the first point is held for conversions 0 and 1,
* and every later point for one conversion. Each changes at cycle 8 of the
* conversion before its own, well away from the track phase, so every conversion
* but the first tracks from the code of another point, as in normal use.
* Each point lies a fraction of an LSB above the transition into its code, and
* every DOUT bit is 0 at some point of a range and 1 at another. The narrow
* deck converts the eighth wide point after its own range change.
.param lsbw={1.6/1024} lsbn={0.8/1024}
.param w0={(952.3-512)*lsbw} w2={(719.1-512)*lsbw} w3={(350.9-512)*lsbw} w4={(838.4-512)*lsbw}
.param w5={(197.7-512)*lsbw} w6={(563.2-512)*lsbw} w7={(470.8-512)*lsbw}

* The last wide point lies inside the narrow range and is held for conversion 8,
* so the first flagged narrow code tracks from it across the middle of the range.
.param n1={(106.2-512)*lsbn}
.param t0=4.75u ramp=50n
vdiff diff 0 pwl(
+ 0 {w0} {t0+4u} {w0} {t0+4u+ramp} {w3} {t0+6u} {w3} {t0+6u+ramp} {w4}
+ {t0+8u} {w4} {t0+8u+ramp} {w5} {t0+10u} {w5} {t0+10u+ramp} {w6}
+ {t0+12u} {w6} {t0+12u+ramp} {w7} {t0+14u} {w7} {t0+14u+ramp} {w2}
+ {t0+18u} {w2} {t0+18u+ramp} {n1})

.include benches/convert_common.sp
