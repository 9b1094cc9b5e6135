* camshare controller, co-simulated in Icarus through d_cosim

.subckt controller clk rst_n comp force fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 in_a in_b
+ pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb en_a0 en_a1 en_a2
+ en_a3 en_a4 en_a5 en_a6 en_a7 en_a8 en_a9 en_a10 en_a11 en_a12 en_a13 en_a14 en_a15 en_b0 en_b1
+ en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9 en_b10 en_b11 en_b12 en_b13 en_b14 en_b15 a8u a8d
+ a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d dout6 dout5 dout4 dout3 dout2
+ dout1 dout0 dvalid dbank vdd vss tco=0.4n trise=100p tfall=100p

* Input thresholds at half the supply
.model controller_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The cosim delay is the clock-to-output time of the logic, and the output bridges add their own
* edges. The bridge outputs are referred to ground, so vss is not used here.
.model controller_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/camshare_ctrl.vvp"]
+ delay={tco}
.model controller_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={trise}
+ t_fall={tfall}

ainputs [ clk rst_n comp force fcode6 fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 ]
+ [ d_clk d_rst_n d_comp d_force d_fcode6 d_fcode5 d_fcode4 d_fcode3 d_fcode2 d_fcode1 d_fcode0 ] controller_in

alogic [ d_clk d_rst_n d_comp d_force d_fcode6 d_fcode5 d_fcode4 d_fcode3 d_fcode2 d_fcode1
+ d_fcode0 ]
+ [ d_in_a d_in_b d_pre_a d_pre_b d_rst_a d_rst_b d_hist_a d_hist_b d_sel_a d_sel_b d_share_a
+ d_share_b d_crst d_stb d_en_a0 d_en_a1 d_en_a2 d_en_a3 d_en_a4 d_en_a5 d_en_a6 d_en_a7 d_en_a8
+ d_en_a9 d_en_a10 d_en_a11 d_en_a12 d_en_a13 d_en_a14 d_en_a15 d_en_b0 d_en_b1 d_en_b2 d_en_b3
+ d_en_b4 d_en_b5 d_en_b6 d_en_b7 d_en_b8 d_en_b9 d_en_b10 d_en_b11 d_en_b12 d_en_b13 d_en_b14
+ d_en_b15 d_a8u d_a8d d_a4u d_a4d d_a2u d_a2d d_b8u d_b8d d_b4u d_b4d d_b2u d_b2d d_l4u d_l4d
+ d_l2u d_l2d d_l1u d_l1d d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_dbank ] controller_logic

aoutputs [ d_in_a d_in_b d_pre_a d_pre_b d_rst_a d_rst_b d_hist_a d_hist_b d_sel_a d_sel_b
+ d_share_a d_share_b d_crst d_stb d_en_a0 d_en_a1 d_en_a2 d_en_a3 d_en_a4 d_en_a5 d_en_a6 d_en_a7
+ d_en_a8 d_en_a9 d_en_a10 d_en_a11 d_en_a12 d_en_a13 d_en_a14 d_en_a15 d_en_b0 d_en_b1 d_en_b2
+ d_en_b3 d_en_b4 d_en_b5 d_en_b6 d_en_b7 d_en_b8 d_en_b9 d_en_b10 d_en_b11 d_en_b12 d_en_b13
+ d_en_b14 d_en_b15 d_a8u d_a8d d_a4u d_a4d d_a2u d_a2d d_b8u d_b8d d_b4u d_b4d d_b2u d_b2d d_l4u
+ d_l4d d_l2u d_l2d d_l1u d_l1d d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_dbank ]
+ [ in_a in_b pre_a pre_b rst_a rst_b hist_a hist_b sel_a sel_b share_a share_b crst stb en_a0
+ en_a1 en_a2 en_a3 en_a4 en_a5 en_a6 en_a7 en_a8 en_a9 en_a10 en_a11 en_a12 en_a13 en_a14 en_a15
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9 en_b10 en_b11 en_b12 en_b13 en_b14
+ en_b15 a8u a8d a4u a4d a2u a2d b8u b8d b4u b4d b2u b2d l4u l4d l2u l2d l1u l1d dout6 dout5 dout4
+ dout3 dout2 dout1 dout0 dvalid dbank ] controller_out
.ends controller
