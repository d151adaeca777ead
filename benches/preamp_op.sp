preamp operating point with the bias at the corner

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvss vss 0 0
vref vrefsrc 0 {vrefp}
rref vrefsrc vrefp 10
cref vrefp 0 1n

* TOP-PLATE COMMON MODE 2.0 V - VCMI
vtop topcm 0 {2.0 - vcmi}
vdp srcp topcm dc 0 ac 0.5
vdn srcn topcm dc 0 ac -0.5
rsp srcp inp 100
rsn srcn inn 100

* LATCH HELD IN RESET
vclk clksrc 0 0
xclkbuf clksrc clk vdd vss digbuf

xbias vbn vcasc vrefp vdd vss bias
xdut inp inn clk outp outn vbn vcasc vdd vss comparator
cloadp outp 0 5f
cloadn outn 0 5f

.control
set num_threads=1
op
let vtail = v(xdut.x1.tail)
let itail = -i(vvdd)
let sat = vector(8)
let sat[0] = @m.xdut.x1.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let sat[1] = @m.xdut.x1.xm1b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
let sat[2] = @m.xdut.x1.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let sat[3] = @m.xdut.x1.xm2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
let sat[4] = @m.xdut.x1.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let sat[5] = @m.xdut.x1.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let sat[6] = @m.xdut.x1.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
let sat[7] = @m.xdut.x1.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mv = 1000 * vecmin(sat)
let tail_ua = 1e6 * (@m.xdut.x1.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x1.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x1.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x1.xmt4.msky130_fd_pr__nfet_01v8[id])
let gm1_ms = 1000 * @m.xdut.x1.xm1a.msky130_fd_pr__nfet_01v8[gm]
print sat v(vcasc) v(vbn) v(xdut.x1.da) v(xdut.po) v(xdut.x1.tail) tail_ua gm1_ms itail
print @m.xbias.xms2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xms1.msky130_fd_pr__nfet_01v8[id] i(vref) v(xbias.start) v(xbias.na) v(xbias.vbp)
echo "min_sat_margin_mv = $&margin_mv"
ac lin 1 1k 1k
let gain = mag(v(xdut.po) - v(xdut.pn))
echo "gain = $&gain"
.endc
.end
