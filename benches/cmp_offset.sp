comparator offset from a slow differential ramp

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vrefsrc 0 {vrefp}
rref vrefsrc vrefp 10
cref vrefp 0 1n

* TOP PLATES, -12 MV TO +12 MV OVER 160 STROBES
.param tclk=125n nstrobe=160 tstart=100n vspan=24m
.param tramp={nstrobe*tclk}
vtop topcm 0 {2.0 - vcmi}
vdp srcp topcm pwl(0 {-vspan/4} {tstart} {-vspan/4} {tstart+tramp} {vspan/4})
vdn srcn topcm pwl(0 {vspan/4} {tstart} {vspan/4} {tstart+tramp} {-vspan/4})
rsp srcp inp 100
rsn srcn inn 100
xctp inp vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68
xctn inn vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68

* STROBES AT 8 MHZ, THE FIRST RISING AT TSTART + 62.5 NS
vclk clksrc 0 pulse(0 {vdd} {tstart + tclk/2} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
xclkbuf clksrc clk vdd vss digbuf

xbias vbn vcasc vrefp vdd vss bias
xdut inp inn clk outp outn vbn vcasc vdd vss comparator
cloadp outp 0 5f
cloadn outn 0 5f
.ic v(outp)=0 v(outn)={vdd}

* The default reltol lets integration error reach a millivolt on the latch
* inputs, which moves decisions near the trip point.
.options reltol=1e-4

.control
set num_threads=1
save inp inn clk outp vdd
tran 1n 20.2u 0 0.25n
linearize inp inn clk outp vdd
let vin = v(inp) - v(inn)
wrdata ramp.txt vin v(clk) v(outp) v(vdd)
.endc
.end
