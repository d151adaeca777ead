comparator decision time at 0.4 mV overdrive

.include cells/bias.sp
.include cells/digbuf.sp

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vrefsrc 0 {vrefp}
rref vrefsrc vrefp 10
cref vrefp 0 1n

* TOP PLATES
* -50 mV for the first strobe, +0.4 mV for the second, switched while the latch
* is in reset.
.param vod=0.4m vfirst=-50m tswitch=60n
vtop topcm 0 {2.0 - vcmi}
vdp srcp topcm pwl(0 {vfirst/2} {tswitch} {vfirst/2} {tswitch+1n} {vod/2})
vdn srcn topcm pwl(0 {-vfirst/2} {tswitch} {-vfirst/2} {tswitch+1n} {-vod/2})
rsp srcp inp 100
rsn srcn inn 100
xctp inp vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68
xctn inn vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68

* CLOCK, RISING AT 20 NS AND 100 NS
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 30n 80n)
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
save clk outp outn vdd
tran 20p 130n
let half = v(vdd)[0] / 2
meas tran first_p find v(outp) at=55n
meas tran first_n find v(outn) at=55n
meas tran tclk when v(clk)=$&half rise=2
meas tran tout when v(outp)=$&half rise=1 td=95n
meas tran last_n find v(outn) at=130n
if ( first_p < half & first_n > half & last_n < half & tout > tclk )
  let tdec_ns = 1e9 * (tout - tclk)
  echo "tdec_ns = $&tdec_ns"
else
  echo "cmp_delay: wrong or missing decision"
end
.endc
.end
