.subckt sar_io clk rst_n range comp
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done track_h
+ track_l top_on latch_clk up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 dn9 dn8 dn7
+ dn6 dn5 dn4 dn3 dn2 dn1 dn0 up_dummy dn_dummy vdd vss

* INPUT BRIDGES
* XSPICE bridges are referred to ground, so vss must be node 0.
ain [clk rst_n range comp] [clk_d rst_n_d range_d comp_d] logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* LOGIC
* Icarus runs build/logic/sar_cosim.vvp, which make logic-cosim builds.
* signoff replaces $ROOT by the repository root, also in included files.
acore [clk_d rst_n_d range_d comp_d]
+ [
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d done_d track_h_d track_l_d top_on_d latch_clk_d up9_d up8_d up7_d
+ up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn9_d dn8_d dn7_d dn6_d dn5_d
+ dn4_d dn3_d dn2_d dn1_d dn0_d up_dummy_d dn_dummy_d
+ ] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cosim.vvp"] delay=250p

* OUTPUT BRIDGES
aout [
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d
+ dout0_d done_d track_h_d track_l_d top_on_d latch_clk_d up9_d up8_d up7_d
+ up6_d up5_d up4_d up3_d up2_d up1_d up0_d dn9_d dn8_d dn7_d dn6_d dn5_d
+ dn4_d dn3_d dn2_d dn1_d dn0_d up_dummy_d dn_dummy_d
+ ] [
+ dout9_a dout8_a dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a dout1_a
+ dout0_a done_a track_h_a track_l_a top_on_a latch_clk_a up9_a up8_a up7_a
+ up6_a up5_a up4_a up3_a up2_a up1_a up0_a dn9_a dn8_a dn7_a dn6_a dn5_a
+ dn4_a dn3_a dn2_a dn1_a dn0_a up_dummy_a dn_dummy_a
+ ] logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* BUFFERS
xb_dout9 dout9_a dout9 vdd vss digbuf
xb_dout8 dout8_a dout8 vdd vss digbuf
xb_dout7 dout7_a dout7 vdd vss digbuf
xb_dout6 dout6_a dout6 vdd vss digbuf
xb_dout5 dout5_a dout5 vdd vss digbuf
xb_dout4 dout4_a dout4 vdd vss digbuf
xb_dout3 dout3_a dout3 vdd vss digbuf
xb_dout2 dout2_a dout2 vdd vss digbuf
xb_dout1 dout1_a dout1 vdd vss digbuf
xb_dout0 dout0_a dout0 vdd vss digbuf
xb_done done_a done vdd vss digbuf
xb_track_h track_h_a track_h vdd vss digbuf
xb_track_l track_l_a track_l vdd vss digbuf
xb_top_on top_on_a top_on vdd vss digbuf
xb_latch_clk latch_clk_a latch_clk vdd vss digbuf
xb_up9 up9_a up9 vdd vss digbuf
xb_up8 up8_a up8 vdd vss digbuf
xb_up7 up7_a up7 vdd vss digbuf
xb_up6 up6_a up6 vdd vss digbuf
xb_up5 up5_a up5 vdd vss digbuf
xb_up4 up4_a up4 vdd vss digbuf
xb_up3 up3_a up3 vdd vss digbuf
xb_up2 up2_a up2 vdd vss digbuf
xb_up1 up1_a up1 vdd vss digbuf
xb_up0 up0_a up0 vdd vss digbuf
xb_dn9 dn9_a dn9 vdd vss digbuf
xb_dn8 dn8_a dn8 vdd vss digbuf
xb_dn7 dn7_a dn7 vdd vss digbuf
xb_dn6 dn6_a dn6 vdd vss digbuf
xb_dn5 dn5_a dn5 vdd vss digbuf
xb_dn4 dn4_a dn4 vdd vss digbuf
xb_dn3 dn3_a dn3 vdd vss digbuf
xb_dn2 dn2_a dn2 vdd vss digbuf
xb_dn1 dn1_a dn1 vdd vss digbuf
xb_dn0 dn0_a dn0 vdd vss digbuf
xb_up_dummy up_dummy_a up_dummy vdd vss digbuf
xb_dn_dummy dn_dummy_a dn_dummy vdd vss digbuf

* WIRE ESTIMATES
cw_clk clk vss 1f
cw_rst_n rst_n vss 1f
cw_range range vss 1f
cw_comp comp vss 1f
cw_dout9 dout9_a vss 1f
cw_dout8 dout8_a vss 1f
cw_dout7 dout7_a vss 1f
cw_dout6 dout6_a vss 1f
cw_dout5 dout5_a vss 1f
cw_dout4 dout4_a vss 1f
cw_dout3 dout3_a vss 1f
cw_dout2 dout2_a vss 1f
cw_dout1 dout1_a vss 1f
cw_dout0 dout0_a vss 1f
cw_done done_a vss 1f
cw_track_h track_h_a vss 1f
cw_track_l track_l_a vss 1f
cw_top_on top_on_a vss 1f
cw_latch_clk latch_clk_a vss 1f
cw_up9 up9_a vss 1f
cw_up8 up8_a vss 1f
cw_up7 up7_a vss 1f
cw_up6 up6_a vss 1f
cw_up5 up5_a vss 1f
cw_up4 up4_a vss 1f
cw_up3 up3_a vss 1f
cw_up2 up2_a vss 1f
cw_up1 up1_a vss 1f
cw_up0 up0_a vss 1f
cw_dn9 dn9_a vss 1f
cw_dn8 dn8_a vss 1f
cw_dn7 dn7_a vss 1f
cw_dn6 dn6_a vss 1f
cw_dn5 dn5_a vss 1f
cw_dn4 dn4_a vss 1f
cw_dn3 dn3_a vss 1f
cw_dn2 dn2_a vss 1f
cw_dn1 dn1_a vss 1f
cw_dn0 dn0_a vss 1f
cw_up_dummy up_dummy_a vss 1f
cw_dn_dummy dn_dummy_a vss 1f
.ends sar_io
