latch integration window and the input pair's gm integral, zero input

.include cells/latch.sp
.include cells/digbuf.sp

* SUPPLY
vvdd vdd 0 {vdd}
vvss vss 0 0

* INPUTS AT THE PREAMP'S OUTPUT COMMON MODE
.param vcm_out=1.22
vinp inp 0 {vcm_out}
vinn inn 0 {vcm_out}

* ONE STROBE AT 20 NS
vclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 30n 80n)
xclkbuf clksrc clk vdd vss digbuf

xdut inp inn clk outp outn vdd vss latch
cloadp outp 0 5f
cloadn outn 0 5f

.options reltol=1e-4

.control
set num_threads=1
save v(xdut.clki) v(xdut.lp) v(xdut.ln) v(vdd) @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[gm]
tran 1p 40n 15n 1p
let half = v(vdd)[0] / 2
let vtp = 0.66
let lp_end = v(vdd)[0] - vtp
let gm_a = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[gm]

* WINDOW
* From the midpoint of the internal clock's rise to the StrongARM output
* falling by the PMOS threshold, where the cross-coupled PMOS pair turns on.
meas tran t_start when v(xdut.clki)=$&half rise=1
meas tran t_end when v(xdut.lp)=$&lp_end fall=1
if ( length(t_start) > 0 & length(t_end) > 0 )
  if ( t_end > t_start )
    let window_ps = 1e12 * (t_end - t_start)
    meas tran gm_integral integ gm_a from=$&t_start to=$&t_end
    meas tran gm_peak max gm_a from=$&t_start to=$&t_end
    let gm_integral_fc_per_v = 1e15 * gm_integral
    let gm_peak_ms = 1e3 * gm_peak
    let gm_mean_ms = 1e3 * gm_integral / (t_end - t_start)
    echo "window_ps = $&window_ps"
    echo "gm_integral_fc_per_v = $&gm_integral_fc_per_v"
    echo "gm_peak_ms = $&gm_peak_ms"
    echo "gm_mean_ms = $&gm_mean_ms"
  end
end
.endc
.end
