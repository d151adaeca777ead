comparator noise, preamp loaded by the latch in reset

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vrefsrc 0 {vrefp}
rref vrefsrc vrefp 10
cref vrefp 0 1n

* TOP-PLATE SOURCE
* The 100 Ohm source resistors are kept noiseless so that only the comparator's
* own noise is integrated.
vtop topcm 0 {2.0 - vcmi}
vdp srcp topcm dc 0 ac 0.5
vdn srcn topcm dc 0 ac -0.5
rsp srcp inp 100 noisy=0
rsn srcn inn 100 noisy=0

* LATCH HELD IN RESET
vclk clksrc 0 0
xclkbuf clksrc clk vdd vss digbuf

xbias vbn vcasc vrefp vdd vss bias
xdut inp inn clk outp outn vbn vcasc vdd vss comparator
cloadp outp 0 5f
cloadn outn 0 5f

* OUTPUT IMPEDANCE PROBE
iz xdut.pn xdut.po dc 0 ac 0

.control
set num_threads=1

* DC GAIN AND OUTPUT POLE
* The ac sweep uses the noise sweep's points, so the post divides point by point.
ac dec 100 1k 10g
let vout = v(xdut.po) - v(xdut.pn)
let gain_dc = mag(vout[0])
let gain_db = db(vout)
let corner_db = db(gain_dc) - 3.0103
meas ac f3db when gain_db = $&corner_db fall=1
if ( f3db > 0 )
  echo "gain_dc = $&gain_dc"
  let gain_mag = mag(vout)
  wrdata gain.txt gain_mag
else
  echo "cmp_noise: no output pole found"
end

* OUTPUT RESISTANCE
alter vdp acmag = 0
alter vdn acmag = 0
alter iz acmag = 1
ac dec 10 1k 10k
let rout = mag(v(xdut.po)[0] - v(xdut.pn)[0]) / 2
let cl_ff = 1e15 / (2 * pi * rout * ac1.f3db)
echo "rout_ohm = $&rout"
echo "cl_ff = $&cl_ff"
alter iz acmag = 0
alter vdp acmag = 0.5
alter vdn acmag = -0.5

* OUTPUT NOISE
noise v(xdut.po, xdut.pn) vdp dec 100 1k 10g
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
