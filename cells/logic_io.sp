* ROUTED OUTPUT DELAYS
* Written by tools/routed_delays.py from the routed logic's timing with sky130_fd_sc_hd__ss_n40C_1v60.lib.
* Rerun it after every flow run.
* Each is a control's delay beyond the bridges' 0.40 ns, rise then fall.
* logic_timing = 1 applies them, and 0 keeps the bridges' own delay on every output.
.param logic_timing=0
.param routed_dout9_rise=1.5544n routed_dout9_fall=1.5845n
.param routed_dout8_rise=1.6027n routed_dout8_fall=1.6163n
.param routed_dout7_rise=1.5750n routed_dout7_fall=1.6008n
.param routed_dout6_rise=1.5523n routed_dout6_fall=1.5873n
.param routed_dout5_rise=1.5415n routed_dout5_fall=1.5767n
.param routed_dout4_rise=1.5879n routed_dout4_fall=1.6087n
.param routed_dout3_rise=1.5580n routed_dout3_fall=1.5912n
.param routed_dout2_rise=1.5706n routed_dout2_fall=1.5934n
.param routed_dout1_rise=1.5835n routed_dout1_fall=1.6003n
.param routed_dout0_rise=1.6506n routed_dout0_fall=1.6372n
.param routed_done_rise=1.7147n routed_done_fall=1.5523n
.param routed_track_h_rise=2.2525n routed_track_h_fall=2.0286n
.param routed_track_l_rise=2.2995n routed_track_l_fall=2.0099n
.param routed_top_on_rise=2.1456n routed_top_on_fall=1.4799n
.param routed_latch_clk_rise=2.1989n routed_latch_clk_fall=2.0043n
.param routed_up9_rise=1.6157n routed_up9_fall=1.6170n
.param routed_up8_rise=1.6648n routed_up8_fall=1.6426n
.param routed_up7_rise=1.6814n routed_up7_fall=1.6566n
.param routed_up6_rise=1.7088n routed_up6_fall=1.6672n
.param routed_up5_rise=1.6373n routed_up5_fall=1.6250n
.param routed_up4_rise=1.6386n routed_up4_fall=1.6339n
.param routed_up3_rise=1.6773n routed_up3_fall=1.6540n
.param routed_up2_rise=1.6486n routed_up2_fall=1.6382n
.param routed_up1_rise=1.6126n routed_up1_fall=1.6157n
.param routed_up0_rise=1.5879n routed_up0_fall=1.6006n
.param routed_dn9_rise=2.0790n routed_dn9_fall=1.4439n
.param routed_dn8_rise=2.1447n routed_dn8_fall=1.4832n
.param routed_dn7_rise=2.0834n routed_dn7_fall=1.4510n
.param routed_dn6_rise=2.1086n routed_dn6_fall=1.4640n
.param routed_dn5_rise=2.0750n routed_dn5_fall=1.4414n
.param routed_dn4_rise=2.1033n routed_dn4_fall=1.4613n
.param routed_dn3_rise=2.0906n routed_dn3_fall=1.4552n
.param routed_dn2_rise=2.0854n routed_dn2_fall=1.4508n
.param routed_dn1_rise=2.1196n routed_dn1_fall=1.4650n
.param routed_dn0_rise=2.1271n routed_dn0_fall=1.4737n
.param routed_up_dummy_rise=0 routed_up_dummy_fall=0 $ tied off
.param routed_dn_dummy_rise=2.1018n routed_dn_dummy_fall=1.4553n
* END OF ROUTED OUTPUT DELAYS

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
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cosim.vvp"] delay=249p $ 250 ps with the 1 ps of each output delay

* OUTPUT DELAYS
* 1 ps each, or the routed delay beyond the bridges' own with logic_timing = 1
adly_dout9 dout9_d dout9_t dly_dout9
.model dly_dout9 d_buffer(rise_delay={1p+logic_timing*routed_dout9_rise} fall_delay={1p+logic_timing*routed_dout9_fall})
adly_dout8 dout8_d dout8_t dly_dout8
.model dly_dout8 d_buffer(rise_delay={1p+logic_timing*routed_dout8_rise} fall_delay={1p+logic_timing*routed_dout8_fall})
adly_dout7 dout7_d dout7_t dly_dout7
.model dly_dout7 d_buffer(rise_delay={1p+logic_timing*routed_dout7_rise} fall_delay={1p+logic_timing*routed_dout7_fall})
adly_dout6 dout6_d dout6_t dly_dout6
.model dly_dout6 d_buffer(rise_delay={1p+logic_timing*routed_dout6_rise} fall_delay={1p+logic_timing*routed_dout6_fall})
adly_dout5 dout5_d dout5_t dly_dout5
.model dly_dout5 d_buffer(rise_delay={1p+logic_timing*routed_dout5_rise} fall_delay={1p+logic_timing*routed_dout5_fall})
adly_dout4 dout4_d dout4_t dly_dout4
.model dly_dout4 d_buffer(rise_delay={1p+logic_timing*routed_dout4_rise} fall_delay={1p+logic_timing*routed_dout4_fall})
adly_dout3 dout3_d dout3_t dly_dout3
.model dly_dout3 d_buffer(rise_delay={1p+logic_timing*routed_dout3_rise} fall_delay={1p+logic_timing*routed_dout3_fall})
adly_dout2 dout2_d dout2_t dly_dout2
.model dly_dout2 d_buffer(rise_delay={1p+logic_timing*routed_dout2_rise} fall_delay={1p+logic_timing*routed_dout2_fall})
adly_dout1 dout1_d dout1_t dly_dout1
.model dly_dout1 d_buffer(rise_delay={1p+logic_timing*routed_dout1_rise} fall_delay={1p+logic_timing*routed_dout1_fall})
adly_dout0 dout0_d dout0_t dly_dout0
.model dly_dout0 d_buffer(rise_delay={1p+logic_timing*routed_dout0_rise} fall_delay={1p+logic_timing*routed_dout0_fall})
adly_done done_d done_t dly_done
.model dly_done d_buffer(rise_delay={1p+logic_timing*routed_done_rise} fall_delay={1p+logic_timing*routed_done_fall})
adly_track_h track_h_d track_h_t dly_track_h
.model dly_track_h d_buffer(rise_delay={1p+logic_timing*routed_track_h_rise} fall_delay={1p+logic_timing*routed_track_h_fall})
adly_track_l track_l_d track_l_t dly_track_l
.model dly_track_l d_buffer(rise_delay={1p+logic_timing*routed_track_l_rise} fall_delay={1p+logic_timing*routed_track_l_fall})
adly_top_on top_on_d top_on_t dly_top_on
.model dly_top_on d_buffer(rise_delay={1p+logic_timing*routed_top_on_rise} fall_delay={1p+logic_timing*routed_top_on_fall})
adly_latch_clk latch_clk_d latch_clk_t dly_latch_clk
.model dly_latch_clk d_buffer(rise_delay={1p+logic_timing*routed_latch_clk_rise} fall_delay={1p+logic_timing*routed_latch_clk_fall})
adly_up9 up9_d up9_t dly_up9
.model dly_up9 d_buffer(rise_delay={1p+logic_timing*routed_up9_rise} fall_delay={1p+logic_timing*routed_up9_fall})
adly_up8 up8_d up8_t dly_up8
.model dly_up8 d_buffer(rise_delay={1p+logic_timing*routed_up8_rise} fall_delay={1p+logic_timing*routed_up8_fall})
adly_up7 up7_d up7_t dly_up7
.model dly_up7 d_buffer(rise_delay={1p+logic_timing*routed_up7_rise} fall_delay={1p+logic_timing*routed_up7_fall})
adly_up6 up6_d up6_t dly_up6
.model dly_up6 d_buffer(rise_delay={1p+logic_timing*routed_up6_rise} fall_delay={1p+logic_timing*routed_up6_fall})
adly_up5 up5_d up5_t dly_up5
.model dly_up5 d_buffer(rise_delay={1p+logic_timing*routed_up5_rise} fall_delay={1p+logic_timing*routed_up5_fall})
adly_up4 up4_d up4_t dly_up4
.model dly_up4 d_buffer(rise_delay={1p+logic_timing*routed_up4_rise} fall_delay={1p+logic_timing*routed_up4_fall})
adly_up3 up3_d up3_t dly_up3
.model dly_up3 d_buffer(rise_delay={1p+logic_timing*routed_up3_rise} fall_delay={1p+logic_timing*routed_up3_fall})
adly_up2 up2_d up2_t dly_up2
.model dly_up2 d_buffer(rise_delay={1p+logic_timing*routed_up2_rise} fall_delay={1p+logic_timing*routed_up2_fall})
adly_up1 up1_d up1_t dly_up1
.model dly_up1 d_buffer(rise_delay={1p+logic_timing*routed_up1_rise} fall_delay={1p+logic_timing*routed_up1_fall})
adly_up0 up0_d up0_t dly_up0
.model dly_up0 d_buffer(rise_delay={1p+logic_timing*routed_up0_rise} fall_delay={1p+logic_timing*routed_up0_fall})
adly_dn9 dn9_d dn9_t dly_dn9
.model dly_dn9 d_buffer(rise_delay={1p+logic_timing*routed_dn9_rise} fall_delay={1p+logic_timing*routed_dn9_fall})
adly_dn8 dn8_d dn8_t dly_dn8
.model dly_dn8 d_buffer(rise_delay={1p+logic_timing*routed_dn8_rise} fall_delay={1p+logic_timing*routed_dn8_fall})
adly_dn7 dn7_d dn7_t dly_dn7
.model dly_dn7 d_buffer(rise_delay={1p+logic_timing*routed_dn7_rise} fall_delay={1p+logic_timing*routed_dn7_fall})
adly_dn6 dn6_d dn6_t dly_dn6
.model dly_dn6 d_buffer(rise_delay={1p+logic_timing*routed_dn6_rise} fall_delay={1p+logic_timing*routed_dn6_fall})
adly_dn5 dn5_d dn5_t dly_dn5
.model dly_dn5 d_buffer(rise_delay={1p+logic_timing*routed_dn5_rise} fall_delay={1p+logic_timing*routed_dn5_fall})
adly_dn4 dn4_d dn4_t dly_dn4
.model dly_dn4 d_buffer(rise_delay={1p+logic_timing*routed_dn4_rise} fall_delay={1p+logic_timing*routed_dn4_fall})
adly_dn3 dn3_d dn3_t dly_dn3
.model dly_dn3 d_buffer(rise_delay={1p+logic_timing*routed_dn3_rise} fall_delay={1p+logic_timing*routed_dn3_fall})
adly_dn2 dn2_d dn2_t dly_dn2
.model dly_dn2 d_buffer(rise_delay={1p+logic_timing*routed_dn2_rise} fall_delay={1p+logic_timing*routed_dn2_fall})
adly_dn1 dn1_d dn1_t dly_dn1
.model dly_dn1 d_buffer(rise_delay={1p+logic_timing*routed_dn1_rise} fall_delay={1p+logic_timing*routed_dn1_fall})
adly_dn0 dn0_d dn0_t dly_dn0
.model dly_dn0 d_buffer(rise_delay={1p+logic_timing*routed_dn0_rise} fall_delay={1p+logic_timing*routed_dn0_fall})
adly_up_dummy up_dummy_d up_dummy_t dly_up_dummy
.model dly_up_dummy d_buffer(rise_delay={1p+logic_timing*routed_up_dummy_rise} fall_delay={1p+logic_timing*routed_up_dummy_fall})
adly_dn_dummy dn_dummy_d dn_dummy_t dly_dn_dummy
.model dly_dn_dummy d_buffer(rise_delay={1p+logic_timing*routed_dn_dummy_rise} fall_delay={1p+logic_timing*routed_dn_dummy_fall})

* OUTPUT BRIDGES
aout [
+ dout9_t dout8_t dout7_t dout6_t dout5_t dout4_t dout3_t dout2_t dout1_t
+ dout0_t done_t track_h_t track_l_t top_on_t latch_clk_t up9_t up8_t up7_t
+ up6_t up5_t up4_t up3_t up2_t up1_t up0_t dn9_t dn8_t dn7_t dn6_t dn5_t
+ dn4_t dn3_t dn2_t dn1_t dn0_t up_dummy_t dn_dummy_t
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
