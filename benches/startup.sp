bias and preamp start-up from all-zero nodes on a supply ramp

* SUPPLY AND REFERENCE RAMP TOGETHER
* The DC values give the reference operating point, the ramps the transients.
.param tramp=1u
vvdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vvss vss 0 0
vref vrefsrc 0 dc {vrefp} pwl(0 0 {tramp} {vrefp})
rref vrefsrc vrefp 10
cref vrefp 0 1n

* TOP PLATES AT 2.0 V - VCMI, RISING WITH THE REFERENCE
vtop topcm 0 dc {2.0 - vcmi} pwl(0 0 {tramp} {2.0 - vcmi})
rsp topcm inp 100
rsn topcm inn 100

* PREAMP ON ITS OWN SUPPLY BRANCH, SO ITS CURRENT IS THE TAIL
.include cells/preamp.sp
.include cells/latch.sp
vicmp vdd vddpre 0
xbias vbn vcasc vrefp vdd vss bias
xpre inp inn po pn vbn vcasc vddpre vss preamp

* LATCH IN RESET AS THE LOAD
vclk clksrc 0 0
xclkbuf clksrc clk vdd vss digbuf
xlatch po pn clk outp outn vdd vss latch
cloadp outp 0 5f
cloadn outn 0 5f

.control
set num_threads=1
save vicmp#branch
op
let itail_op = i(vicmp)
if ( itail_op < 10u )
  echo "startup: the reference operating point does not conduct"
  quit 1
end

tran 10n 3u
let itail_fast = i(vicmp)[length(i(vicmp)) - 1]
let ratio_fast = itail_fast / op1.itail_op

alterparam tramp=10m
reset
tran 10u 11m
let itail_slow = i(vicmp)[length(i(vicmp)) - 1]
let ratio_slow = itail_slow / op1.itail_op

let ratio_fast = tran1.ratio_fast
let worst = ratio_fast
if ( abs(ratio_slow - 1) > abs(ratio_fast - 1) )
  let worst = ratio_slow
end
let itail_op_ua = 1e6 * op1.itail_op
echo "itail_op_ua = $&itail_op_ua"
echo "tail_ratio_fast = $&ratio_fast"
echo "tail_ratio_slow = $&ratio_slow"
echo "tail_ratio = $&worst"
.endc
.end
