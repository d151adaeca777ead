mosnib convert: whole converter from power-up, 8 DC points a range
.include cells/mosnib.sp

* SUPPLY AND REFERENCES
* The supply and references ramp from zero under reset, so every node starts at 0 V.
* Reset is released while CLK is high, so the next rising edge starts cycle 0.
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
vrst rst_src 0 pwl(0 0 1.59u 0 1.5905u {vdd})
rrst rst_src rst_n 50
* wide range for points 0 to 7, narrow from the middle of conversion 15
vrange range_src 0 pwl(0 {vdd} 32.75u {vdd} 32.7505u 0)
rrange range_src range 50

* DC POINTS
* Each point is held for two conversions and changes at cycle 8 of the second,
* well away from the track phase whatever cycle the first conversion starts at.
* Every point sits half an LSB above a code transition, in the middle of its code.
.param lsbw={1.6/1024} lsbn={0.8/1024}
.param w0={0.7+lsbw/2} w1={-0.7+lsbw/2} w2={0.3+lsbw/2} w3={-0.3+lsbw/2}
.param w4={0.5+lsbw/2} w5={-0.5+lsbw/2} w6={0.1+lsbw/2} w7={-0.1+lsbw/2}
.param n0={0.35+lsbn/2} n1={-0.35+lsbn/2} n2={0.15+lsbn/2} n3={-0.15+lsbn/2}
.param n4={0.25+lsbn/2} n5={-0.25+lsbn/2} n6={0.05+lsbn/2} n7={-0.05+lsbn/2}
.param t0=0.75u ramp=50n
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
tran 31.25n 66.2u
linearize v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata convert.txt v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
