.include cells/sampler.sp
.include cells/logic_io.sp

.subckt mosnib vinp vinn vrefp vrefn clk rst_n range
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd vss

* SAR LOGIC AND BRIDGES
xlogic clk rst_n range comp
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ track_h track_l top_on latch_clk
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ up_dummy dn_dummy vdd vss sar_io

* BIAS AND COMPARATOR
xbias vbn vcasc vrefp vdd vss bias
xcmp top_n top_p latch_clk comp compb vbn vcasc vdd vss comparator

* SAMPLING NETWORK
xsampler vinp vinn top_p top_n track_h track_l top_on
+ up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ up_dummy dn_dummy vrefp vrefn vdd vss sampler

* WIRE ESTIMATES
cwcomp comp vss 1f
cwcompb compb vss 1f
cwvbn vbn vss 1f
cwvcasc vcasc vss 1f
.ends mosnib
