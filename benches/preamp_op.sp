preamp operating point with the bias at the corner

* The preamp is placed on its own from its schematic, so the device probes below
* reach its transistors while the comparator is simulated from its layout.
.include cells/preamp.sp
.include cells/latch.sp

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

* LATCH IN RESET AS THE LOAD
vclk clksrc 0 0
xclkbuf clksrc clk vdd vss digbuf
xload po pn clk outp outn vdd vss latch
cloadp outp 0 5f
cloadn outn 0 5f

xbias vbn vcasc vrefp vdd vss bias
xdut inp inn po pn vbn vcasc vdd vss preamp

.control
set num_threads=1
op
let itail = -i(vvdd)
let sat = vector(8)
let sat[0] = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let sat[1] = @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
let sat[2] = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let sat[3] = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
let sat[4] = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let sat[5] = @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let sat[6] = @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
let sat[7] = @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mv = 1000 * vecmin(sat)
let tail_ua = 1e6 * (@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[id])
let gm1_ms = 1000 * @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[gm]
print sat v(vcasc) v(vbn) v(xdut.da) v(po) v(xdut.tail) tail_ua gm1_ms itail
print @m.xbias.xms2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xms1.msky130_fd_pr__nfet_01v8[id] i(vref) v(xbias.start) v(xbias.na) v(xbias.vbp)
echo "min_sat_margin_mv = $&margin_mv"
ac lin 1 1k 1k
let gain = mag(v(po) - v(pn))
echo "gain = $&gain"
.endc
.end
