comparator decision time at 0.4 mV overdrive, both polarities

.include cells/bias.sp
.include cells/digbuf.sp

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vrefsrc 0 {vrefp}
rref vrefsrc vrefp 10
cref vrefp 0 1n

* TOP PLATES
* Four strobes: -50 mV, +0.4 mV, +50 mV, -0.4 mV. Each small step follows a large
* one of the other sign, so the latch has to overturn its last state. The input
* switches while the latch is in reset.
.param vod=0.4m vbig=50m
vtop topcm 0 {2.0 - vcmi}
vdp srcp topcm pwl(0 {-vbig/2} 60n {-vbig/2} 61n {vod/2} 140n {vod/2} 141n {vbig/2}
+ 220n {vbig/2} 221n {-vod/2})
vdn srcn topcm pwl(0 {vbig/2} 60n {vbig/2} 61n {-vod/2} 140n {-vod/2} 141n {-vbig/2}
+ 220n {-vbig/2} 221n {vod/2})
rsp srcp inp 100
rsn srcn inn 100
xctp inp vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68
xctn inn vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68

* CLOCK, RISING AT 20, 100, 180 AND 260 NS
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
tran 20p 290n
let half = v(vdd)[0] / 2

* STATE BEFORE EACH SMALL STEP AND AFTER IT
meas tran first_p find v(outp) at=55n
meas tran first_n find v(outn) at=55n
meas tran second_p find v(outp) at=170n
meas tran second_n find v(outn) at=170n
meas tran third_p find v(outp) at=215n
meas tran third_n find v(outn) at=215n
meas tran fourth_p find v(outp) at=290n
meas tran fourth_n find v(outn) at=290n

* DECISION EDGES
* A missing crossing leaves its vector undefined, so each one is tested before use.
meas tran tclk_pos when v(clk)=$&half rise=2
meas tran tout_pos when v(outp)=$&half rise=1 td=95n
meas tran tclk_neg when v(clk)=$&half rise=4
meas tran tout_neg when v(outn)=$&half rise=1 td=255n

let good_pos = 0
let good_neg = 0
if ( first_p < half & first_n > half & second_p > half & second_n < half )
  if ( length(tout_pos) > 0 & length(tclk_pos) > 0 )
    if ( tout_pos > tclk_pos & tout_pos < 170n )
      let good_pos = 1
      let tdec_pos_ns = 1e9 * (tout_pos - tclk_pos)
      echo "tdec_pos_ns = $&tdec_pos_ns"
    end
  end
end
if ( third_p > half & third_n < half & fourth_p < half & fourth_n > half )
  if ( length(tout_neg) > 0 & length(tclk_neg) > 0 )
    if ( tout_neg > tclk_neg & tout_neg < 290n )
      let good_neg = 1
      let tdec_neg_ns = 1e9 * (tout_neg - tclk_neg)
      echo "tdec_neg_ns = $&tdec_neg_ns"
    end
  end
end
if ( good_pos & good_neg )
  let tdec_ns = tdec_pos_ns
  if ( tdec_neg_ns > tdec_pos_ns )
    let tdec_ns = tdec_neg_ns
  end
  echo "tdec_ns = $&tdec_ns"
else
  echo "cmp_delay: wrong or missing decision"
end
.endc
.end
