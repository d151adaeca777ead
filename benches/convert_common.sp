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
rrange range_src range 50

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
save v(clk) v(rst_n) v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.top_p) v(xdut.top_n) i(vrefp_src) i(vrefn_src)
tran 31.25n $&tstop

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
let conv_window_us = (tdone_last - tdone_first) * 1e6
echo "conv_window_us = $&conv_window_us"

* CLK, RST_N, RANGE, DOUT and DONE at the simulator's own steps, for the timing plot
if timing eq 1
  wrdata timing.txt v(clk) v(rst_n) v(range) v(d9) v(d0) v(done)
end

* The top plates are read 30 ns after DONE rises, so both neighbouring points of
* the 31.25 ns grid lie on settled plates, before the next track.
linearize v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.top_p) v(xdut.top_n)
wrdata convert.txt v(done) v(range) v(diff) v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.top_p) v(xdut.top_n)
.endc
.end
