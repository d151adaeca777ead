comparator offset by bisection of a DC input

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vrefsrc 0 {vrefp}
rref vrefsrc vrefp 10
cref vrefp 0 1n

* TOP PLATES
* Each trial holds -20 mV for the history strobe, then the trial input.
.param vtrial=0 vhistory=-20m tstep=75n
vtop topcm 0 {2.0 - vcmi}
vdp srcp topcm pwl(0 {vhistory/2} {tstep} {vhistory/2} {tstep + 2n} {vtrial/2})
vdn srcn topcm pwl(0 {-vhistory/2} {tstep} {-vhistory/2} {tstep + 2n} {-vtrial/2})
rsp srcp inp 100
rsn srcn inn 100
xctp inp vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68
xctn inn vss sky130_fd_pr__cap_mim_m3_1 w=68 l=68

* STROBES AT 8 MHZ, HISTORY AT 10 NS, TRIAL AT 135 NS
.param tclk=125n
vclk clksrc 0 pulse(0 {vdd} 10n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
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
save inp inn outp vdd
echo > trials.txt

* BISECTION OVER -16 TO +16 MV, 12 HALVINGS TO 7.8 UV
set low = -16e-3
set high = 16e-3
repeat 12
  let trial = ($low + $high) / 2
  set input = $&trial
  alterparam vtrial = $input
  reset
  tran 1n 152n 0 0.25n
  let vdiff = v(inp) - v(inn)
  let unmeasured = -1
  let applied = unmeasured
  let history = unmeasured
  let decision = unmeasured
  meas tran applied find vdiff at=132.5n
  meas tran history find v(outp) at=25n
  meas tran decision find v(outp) at=150n
  if applied eq unmeasured or history eq unmeasured or decision eq unmeasured
    echo "cmp_offset: a trial at $input V was not measured"
    quit 1
  end
  let supply = v(vdd)[0]
  echo search $input $&applied $&history $&decision $&supply >> trials.txt
  if decision > supply / 2
    set high = $input
  else
    set low = $input
  end
end

* DECISIONS AROUND THE TRIP POINT
let trip = ($low + $high) / 2
let below_far = trip - 0.2e-3
let below_near = trip - 0.05e-3
let above_near = trip + 0.05e-3
let above_far = trip + 0.2e-3
foreach input $&below_far $&below_near $&above_near $&above_far
  alterparam vtrial = $input
  reset
  tran 1n 152n 0 0.25n
  let vdiff = v(inp) - v(inn)
  let unmeasured = -1
  let applied = unmeasured
  let history = unmeasured
  let decision = unmeasured
  meas tran applied find vdiff at=132.5n
  meas tran history find v(outp) at=25n
  meas tran decision find v(outp) at=150n
  if applied eq unmeasured or history eq unmeasured or decision eq unmeasured
    echo "cmp_offset: a trial at $input V was not measured"
    quit 1
  end
  let supply = v(vdd)[0]
  echo check $input $&applied $&history $&decision $&supply >> trials.txt
end
.endc
.end
