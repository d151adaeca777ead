mosnib convert: whole converter from power-up, 8 DC points a range
.include cells/mosnib.sp

* SUPPLY AND REFERENCES
* The supply and references ramp from zero under reset, so every node starts at 0 V.
* Reset is held 4.6 us after the ramp, so the bias has settled at every corner
* before the reference currents are averaged under reset. It is released while
* CLK is high, so the next rising edge starts cycle 0.
vvdd vdd 0 pwl(0 0 1u {vdd})
vrefp_src refp_src 0 pwl(0 0 1u {vrefp})
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vrefn_src refn_src 0 pwl(0 0 1u {vrefn})
rrefn refn_src vrefn 10
crefn vrefn 0 1n

* CLOCK, RESET AND RANGE
.param tclk=125n
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5.59u 0 5.5905u {vdd})
rrst rst_src rst_n 50
* wide range for points 0 to 7, narrow from the middle of conversion 15
vrange range_src 0 pwl(0 {vdd} 36.75u {vdd} 36.7505u 0)
rrange range_src range 50

* DC POINTS
* Each point is held for two conversions and changes at cycle 8 of the second,
* well away from the track phase whatever cycle the first conversion starts at.
* Each point lies a fraction of an LSB above the transition into its code, and
* every DOUT bit is 0 at some point of a range and 1 at another.
.param lsbw={1.6/1024} lsbn={0.8/1024}
.param w0={(952.3-512)*lsbw} w1={(72.6-512)*lsbw} w2={(719.1-512)*lsbw} w3={(350.9-512)*lsbw}
.param w4={(838.4-512)*lsbw} w5={(197.7-512)*lsbw} w6={(563.2-512)*lsbw} w7={(470.8-512)*lsbw}
.param n0={(896.7-512)*lsbn} n1={(106.2-512)*lsbn} n2={(655.4-512)*lsbn} n3={(391.6-512)*lsbn}
.param n4={(787.1-512)*lsbn} n5={(227.8-512)*lsbn} n6={(553.3-512)*lsbn} n7={(470.9-512)*lsbn}
.param t0=4.75u ramp=50n
vdiff diff 0 pwl(
+ 0 {w0} {t0+4u} {w0} {t0+4u+ramp} {w1} {t0+8u} {w1} {t0+8u+ramp} {w2}
+ {t0+12u} {w2} {t0+12u+ramp} {w3} {t0+16u} {w3} {t0+16u+ramp} {w4}
+ {t0+20u} {w4} {t0+20u+ramp} {w5} {t0+24u} {w5} {t0+24u+ramp} {w6}
+ {t0+28u} {w6} {t0+28u+ramp} {w7} {t0+32u} {w7} {t0+32u+ramp} {n0}
+ {t0+36u} {n0} {t0+36u+ramp} {n1} {t0+40u} {n1} {t0+40u+ramp} {n2}
+ {t0+44u} {n2} {t0+44u+ramp} {n3} {t0+48u} {n3} {t0+48u+ramp} {n4}
+ {t0+52u} {n4} {t0+52u+ramp} {n5} {t0+56u} {n5} {t0+56u+ramp} {n6}
+ {t0+60u} {n6} {t0+60u+ramp} {n7})

* INPUT SOURCES, 100 OHM A SIDE
vcm cm 0 {vcmi}
bvinp vinp_src 0 v = v(cm) + v(diff)/2
bvinn vinn_src 0 v = v(cm) - v(diff)/2
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* CONVERTER
xdut vinp vinn vrefp vrefn clk rst_n range
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 mosnib

* OUTPUT LOADS
cd9 d9 0 5f
cd8 d8 0 5f
cd7 d7 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
cdone done 0 5f

* Tight reltol: the default moves comparator decisions by about 1 mV near a zero residue.
.options reltol=1e-4

.control
set num_threads=1
save v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ i(vrefp_src) i(vrefn_src)
tran 31.25n 70.2u

* REFERENCE CURRENTS
* Positive when the pin sinks, that is when current flows into the source.
* Under reset the window is 12 whole clock cycles after the bias has settled,
* converting it runs from the first to the last DONE rising edge.
let half = vecmax(v(vdd)) / 2
let tdone_first = -1
let tdone_last = -1
meas tran tdone_first when v(done)=$&half rise=1
meas tran tdone_last when v(done)=$&half rise=last
if tdone_first le 0 or tdone_last le tdone_first
  echo "convert: no window of whole conversions between DONE edges"
  quit 1
end
let sink_p = i(vrefp_src)
let sink_n = i(vrefn_src)
let unmeasured = 1
let p_reset = unmeasured
let p_conv = unmeasured
let n_reset = unmeasured
let n_conv = unmeasured
meas tran p_reset avg sink_p from=4u to=5.5u
meas tran p_conv avg sink_p from=$&tdone_first to=$&tdone_last
meas tran n_reset avg sink_n from=4u to=5.5u
meas tran n_conv avg sink_n from=$&tdone_first to=$&tdone_last
if p_reset eq unmeasured or p_conv eq unmeasured or n_reset eq unmeasured or n_conv eq unmeasured
  echo "convert: a reference current was not measured"
  quit 1
end
let vrefp_sink_reset_ua = p_reset * 1e6
let vrefp_sink_conv_ua = p_conv * 1e6
let vrefn_sink_reset_ua = n_reset * 1e6
let vrefn_sink_conv_ua = n_conv * 1e6
echo "vrefp_sink_reset_ua = $&vrefp_sink_reset_ua"
echo "vrefp_sink_conv_ua = $&vrefp_sink_conv_ua"
echo "vrefn_sink_reset_ua = $&vrefn_sink_reset_ua"
echo "vrefn_sink_conv_ua = $&vrefn_sink_conv_ua"

linearize v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata convert.txt v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
