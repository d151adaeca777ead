mosnib sampler_comparator: sampling network with the comparator attached and the drivers at each sample's ideal code
.param wide=1 vpp=1.6 fin=242.1875k
.include benches/sampler_codes_common.sp

* COMPARATOR ON THE TOP PLATES
* Its latch stays in reset, so the plates see the preamp's input charge and no
* kickback.
xbias vbn vcasc vrefp vdd 0 bias
xbclk s_low latch_clk vdd 0 digbuf
xcmp top_n top_p latch_clk comp compb vbn vcasc vdd 0 comparator
.end
