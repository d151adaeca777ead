mosnib power: two conversions at the corner, supply current integrated
.include cells/mosnib.sp

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
crefp vrefp 0 1n
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
crefn vrefn 0 1n

* CLOCK, RESET AND RANGE
.param tclk=125n
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.59u 0 0.5905u {vdd})
rrst rst_src rst_n 50
vrange range 0 0

* INPUT, 100 OHM A SIDE
vinp_src vinp_src 0 {vcmi + 0.1}
vinn_src vinn_src 0 {vcmi - 0.1}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* CONVERTER
xdut vinp vinn vrefp vrefn clk rst_n range
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 mosnib
cdone done 0 5f

* Tight reltol: the default moves comparator decisions by about 1 mV near a zero residue.
.options reltol=1e-4

.control
set num_threads=1
save v(done) i(vvdd) i(vrefp_src) i(vrefn_src) v(vdd) v(refp_src) v(refn_src)
tran 1n 9.5u
meas tran tdone1 when v(done)=0.9 rise=1
meas tran tdone3 when v(done)=0.9 rise=3
let supply = -v(vdd) * i(vvdd)
let refp = -v(refp_src) * i(vrefp_src)
let refn = -v(refn_src) * i(vrefn_src)
meas tran avg_supply avg supply from=tdone1 to=tdone3
meas tran avg_refp avg refp from=tdone1 to=tdone3
meas tran avg_refn avg refn from=tdone1 to=tdone3
let analog_mw = avg_supply * 1e3
let vrefp_uw = avg_refp * 1e6
let vrefn_uw = avg_refn * 1e6
let window_us = (tdone3 - tdone1) * 1e6
echo "window_us = $&window_us"
echo "analog_mw = $&analog_mw"
* A reference that sinks charge shows negative power.
echo "vrefp_uw = $&vrefp_uw"
echo "vrefn_uw = $&vrefn_uw"
.endc
.end
