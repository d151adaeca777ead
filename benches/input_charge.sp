mosnib input charge: charge drawn from each input while tracking, and the input capacitance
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
* Conversion k starts tracking at 0.6875 us + (k - 1) x 2 us. Conversions 1 to 6
* run in the 1.6 Vpp range, 7 to 12 in the 0.8 Vpp range.
.param tclk=125n tfirst=0.6875u tconv=2u
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.59u 0 0.5905u {vdd})
rrst rst_src rst_n 50
vrange range_src 0 pwl(0 {vdd} {tfirst+5*tconv+1u} {vdd} {tfirst+5*tconv+1u+0.5n} 0)
rrange range_src range 50

* INPUT LEVELS
* Each level is held for two conversions and changes at cycle 8, so the second
* conversion of each level starts tracking from plates that hold a code of the
* same input. Levels: 0 and +-90 % of full scale in each range.
.param tch={tfirst+tconv+1u} ramp=20n
vdiff diff 0 pwl(0 0 {tch} 0 {tch+ramp} 0.72 {tch+2*tconv} 0.72 {tch+2*tconv+ramp} -0.72
+ {tch+4*tconv} -0.72 {tch+4*tconv+ramp} 0 {tch+6*tconv} 0 {tch+6*tconv+ramp} 0.36
+ {tch+8*tconv} 0.36 {tch+8*tconv+ramp} -0.36)

* SMALL STEP FOR THE INPUT CAPACITANCE
* +10 mV on VINP alone from 250 ns to 440 ns into the track phase of conversions 2
* and 8. It is gone before the top plates open, so it moves no code, and its net
* charge over the track phase is zero.
.param tstep2={tfirst+tconv+250n} tstep8={tfirst+7*tconv+250n} dstep=10m
vstep step 0 pwl(0 0 {tstep2} 0 {tstep2+1n} {dstep} {tstep2+190n} {dstep} {tstep2+191n} 0
+ {tstep8} 0 {tstep8+1n} {dstep} {tstep8+190n} {dstep} {tstep8+191n} 0)

* INPUT SOURCES, 100 OHM A SIDE, CURRENT SENSED
vcm cm 0 {vcmi}
bvinp vinp_src 0 v = v(cm) + v(diff)/2 + v(step)
bvinn vinn_src 0 v = v(cm) - v(diff)/2
vsensep vinp_src vinp_m 0
vsensen vinn_src vinn_m 0
rinp vinp_m vinp 100
rinn vinn_m vinn 100

* CONVERTER
xdut vinp vinn vrefp vrefn clk rst_n range
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 mosnib
cdone done 0 5f

* Tight reltol: the default moves comparator decisions by about 1 mV near a zero residue.
.options reltol=1e-4

.control
set num_threads=1
save i(vsensep) i(vsensen)
tran 1n 24.7u

* CHARGE OVER THE TRACK PHASE
* Current into the converter is positive. The window is the whole track phase
* of the second conversion of each level.
let tfirst = 0.6875u
let tconv = 2u
foreach k 2 4 6 8 10 12
  let tk = tfirst + ($k - 1) * tconv
  let tend = tk + 490n
  meas tran qp integ i(vsensep) from=$&tk to=$&tend
  meas tran qn integ i(vsensen) from=$&tk to=$&tend
  meas tran ipmax max i(vsensep) from=$&tk to=$&tend
  meas tran ipmin min i(vsensep) from=$&tk to=$&tend
  let qp_pc = qp * 1e12
  let qn_pc = qn * 1e12
  let ipeak_ma = 1e3 * max(abs(ipmax), abs(ipmin))
  echo "conversion $k: qp_pc = $&qp_pc qn_pc = $&qn_pc ipeak_ma = $&ipeak_ma"
end

* INPUT CAPACITANCE
* Charge after the 10 mV step, until just before it falls, over the step.
foreach k 2 8
  let ts = tfirst + ($k - 1) * tconv + 250n
  let te = tfirst + ($k - 1) * tconv + 435n
  meas tran qstep integ i(vsensep) from=$&ts to=$&te
  let cin_pf = qstep / 10m * 1e12
  echo "conversion $k: cin_pf = $&cin_pf"
end
.endc
.end
