* ==============================================================================
* sampler.sp    front end without encoders, for the phase scan
* ==============================================================================

* The encoders load only the comparator outputs, so the CTLE, the track-and-holds
* and the clock buffers carry the same load here as in front_end. Every other line
* follows slice.sp and front_end.sp, which tests/test_lane_bench.py checks.

* ------------------------------------------------------------------------------
* track-and-hold and comparators of one slice
* ------------------------------------------------------------------------------
.subckt slice_sampler inp inn clk cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4
+ trim_3_5 trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_5_0 trim_5_1 trim_5_2 trim_5_3
+ trim_5_4 trim_5_5 trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_7_0 trim_7_1 trim_7_2
+ trim_7_3 trim_7_4 trim_7_5 supply vss

* track and hold
Xhold inp inn clk cal_en calp caln holdp holdn supply vss track_hold
Cw_holdp holdp vss {0.2f*20*wire*cscale}
Cw_holdn holdn vss {0.2f*20*wire*cscale}

* seven comparators
Xcomp1 holdp holdn refp_1 refn_1 clk trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 t_1 tb_1 supply vss comparator
Xcomp2 holdp holdn refp_2 refn_2 clk trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 t_2 tb_2 supply vss comparator
Xcomp3 holdp holdn refp_3 refn_3 clk trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 t_3 tb_3 supply vss comparator
Xcomp4 holdp holdn refp_4 refn_4 clk trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 t_4 tb_4 supply vss comparator
Xcomp5 holdp holdn refp_5 refn_5 clk trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 t_5 tb_5 supply vss comparator
Xcomp6 holdp holdn refp_6 refn_6 clk trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 t_6 tb_6 supply vss comparator
Xcomp7 holdp holdn refp_7 refn_7 clk trim_7_0 trim_7_1 trim_7_2 trim_7_3 trim_7_4 trim_7_5 t_7 tb_7 supply vss comparator
Cw_t_1 t_1 vss {0.2f*5*wire*cscale}
Cw_tb_1 tb_1 vss {0.2f*5*wire*cscale}
Cw_t_2 t_2 vss {0.2f*5*wire*cscale}
Cw_tb_2 tb_2 vss {0.2f*5*wire*cscale}
Cw_t_3 t_3 vss {0.2f*5*wire*cscale}
Cw_tb_3 tb_3 vss {0.2f*5*wire*cscale}
Cw_t_4 t_4 vss {0.2f*5*wire*cscale}
Cw_tb_4 tb_4 vss {0.2f*5*wire*cscale}
Cw_t_5 t_5 vss {0.2f*5*wire*cscale}
Cw_tb_5 tb_5 vss {0.2f*5*wire*cscale}
Cw_t_6 t_6 vss {0.2f*5*wire*cscale}
Cw_tb_6 tb_6 vss {0.2f*5*wire*cscale}
Cw_t_7 t_7 vss {0.2f*5*wire*cscale}
Cw_tb_7 tb_7 vss {0.2f*5*wire*cscale}

.ends slice_sampler

* ------------------------------------------------------------------------------
* pads to the four slices' comparators
* ------------------------------------------------------------------------------
.subckt front_sampler padp padn ph_0 ph_1 ph_2 ph_3 ibias cal_en cal_sel_0 cal_sel_1 cal_sel_2 span_0
+ span_1 ctle_trim_0 ctle_trim_1 ctle_trim_2 ctle_trim_3 ctle_trim_4 s0_trim_1_0 s0_trim_1_1
+ s0_trim_1_2 s0_trim_1_3 s0_trim_1_4 s0_trim_1_5 s0_trim_2_0 s0_trim_2_1 s0_trim_2_2 s0_trim_2_3
+ s0_trim_2_4 s0_trim_2_5 s0_trim_3_0 s0_trim_3_1 s0_trim_3_2 s0_trim_3_3 s0_trim_3_4 s0_trim_3_5
+ s0_trim_4_0 s0_trim_4_1 s0_trim_4_2 s0_trim_4_3 s0_trim_4_4 s0_trim_4_5 s0_trim_5_0 s0_trim_5_1
+ s0_trim_5_2 s0_trim_5_3 s0_trim_5_4 s0_trim_5_5 s0_trim_6_0 s0_trim_6_1 s0_trim_6_2 s0_trim_6_3
+ s0_trim_6_4 s0_trim_6_5 s0_trim_7_0 s0_trim_7_1 s0_trim_7_2 s0_trim_7_3 s0_trim_7_4 s0_trim_7_5
+ s1_trim_1_0 s1_trim_1_1 s1_trim_1_2 s1_trim_1_3 s1_trim_1_4 s1_trim_1_5 s1_trim_2_0 s1_trim_2_1
+ s1_trim_2_2 s1_trim_2_3 s1_trim_2_4 s1_trim_2_5 s1_trim_3_0 s1_trim_3_1 s1_trim_3_2 s1_trim_3_3
+ s1_trim_3_4 s1_trim_3_5 s1_trim_4_0 s1_trim_4_1 s1_trim_4_2 s1_trim_4_3 s1_trim_4_4 s1_trim_4_5
+ s1_trim_5_0 s1_trim_5_1 s1_trim_5_2 s1_trim_5_3 s1_trim_5_4 s1_trim_5_5 s1_trim_6_0 s1_trim_6_1
+ s1_trim_6_2 s1_trim_6_3 s1_trim_6_4 s1_trim_6_5 s1_trim_7_0 s1_trim_7_1 s1_trim_7_2 s1_trim_7_3
+ s1_trim_7_4 s1_trim_7_5 s2_trim_1_0 s2_trim_1_1 s2_trim_1_2 s2_trim_1_3 s2_trim_1_4 s2_trim_1_5
+ s2_trim_2_0 s2_trim_2_1 s2_trim_2_2 s2_trim_2_3 s2_trim_2_4 s2_trim_2_5 s2_trim_3_0 s2_trim_3_1
+ s2_trim_3_2 s2_trim_3_3 s2_trim_3_4 s2_trim_3_5 s2_trim_4_0 s2_trim_4_1 s2_trim_4_2 s2_trim_4_3
+ s2_trim_4_4 s2_trim_4_5 s2_trim_5_0 s2_trim_5_1 s2_trim_5_2 s2_trim_5_3 s2_trim_5_4 s2_trim_5_5
+ s2_trim_6_0 s2_trim_6_1 s2_trim_6_2 s2_trim_6_3 s2_trim_6_4 s2_trim_6_5 s2_trim_7_0 s2_trim_7_1
+ s2_trim_7_2 s2_trim_7_3 s2_trim_7_4 s2_trim_7_5 s3_trim_1_0 s3_trim_1_1 s3_trim_1_2 s3_trim_1_3
+ s3_trim_1_4 s3_trim_1_5 s3_trim_2_0 s3_trim_2_1 s3_trim_2_2 s3_trim_2_3 s3_trim_2_4 s3_trim_2_5
+ s3_trim_3_0 s3_trim_3_1 s3_trim_3_2 s3_trim_3_3 s3_trim_3_4 s3_trim_3_5 s3_trim_4_0 s3_trim_4_1
+ s3_trim_4_2 s3_trim_4_3 s3_trim_4_4 s3_trim_4_5 s3_trim_5_0 s3_trim_5_1 s3_trim_5_2 s3_trim_5_3
+ s3_trim_5_4 s3_trim_5_5 s3_trim_6_0 s3_trim_6_1 s3_trim_6_2 s3_trim_6_3 s3_trim_6_4 s3_trim_6_5
+ s3_trim_7_0 s3_trim_7_1 s3_trim_7_2 s3_trim_7_3 s3_trim_7_4 s3_trim_7_5 ckb_0 ckb_1 ckb_2 ckb_3
+ supply vss

* termination and bias
Xterm padp padn vcm supply vss term
Xbias ibias nbias_ctle nbias_ladder supply vss bias
Cw_padp padp vss {0.2f*40*wire*cscale}
Cw_padn padn vss {0.2f*40*wire*cscale}
Cw_vcm vcm vss {0.2f*20*wire*cscale}
Cw_ibias ibias vss {0.2f*40*wire*cscale}
Cw_nbias_ctle nbias_ctle vss {0.2f*40*wire*cscale}
Cw_nbias_ladder nbias_ladder vss {0.2f*40*wire*cscale}

* equaliser
Xctle padp padn ctlep ctlen nbias_ctle ctle_trim_0 ctle_trim_1 ctle_trim_2 ctle_trim_3 ctle_trim_4 supply vss ctle
Cw_ctlep ctlep vss {0.2f*80*wire*cscale}
Cw_ctlen ctlen vss {0.2f*80*wire*cscale}

* reference ladder and calibration bus
Xladder refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1 refn_2 refn_3 refn_4 refn_5 refn_6
+ refn_7 calp caln cal_sel_0 cal_sel_1 cal_sel_2 span_0 span_1 nbias_ladder supply vss ref_ladder
Cw_refp_1 refp_1 vss {0.2f*120*wire*cscale}
Cw_refn_1 refn_1 vss {0.2f*120*wire*cscale}
Cw_refp_2 refp_2 vss {0.2f*120*wire*cscale}
Cw_refn_2 refn_2 vss {0.2f*120*wire*cscale}
Cw_refp_3 refp_3 vss {0.2f*120*wire*cscale}
Cw_refn_3 refn_3 vss {0.2f*120*wire*cscale}
Cw_refp_4 refp_4 vss {0.2f*120*wire*cscale}
Cw_refn_4 refn_4 vss {0.2f*120*wire*cscale}
Cw_refp_5 refp_5 vss {0.2f*120*wire*cscale}
Cw_refn_5 refn_5 vss {0.2f*120*wire*cscale}
Cw_refp_6 refp_6 vss {0.2f*120*wire*cscale}
Cw_refn_6 refn_6 vss {0.2f*120*wire*cscale}
Cw_refp_7 refp_7 vss {0.2f*120*wire*cscale}
Cw_refn_7 refn_7 vss {0.2f*120*wire*cscale}
Cw_calp calp vss {0.2f*80*wire*cscale}
Cw_caln caln vss {0.2f*80*wire*cscale}

* clock buffers
Xclock0 ph_0 ckb_0 supply vss clock_buffer
Xclock1 ph_1 ckb_1 supply vss clock_buffer
Xclock2 ph_2 ckb_2 supply vss clock_buffer
Xclock3 ph_3 ckb_3 supply vss clock_buffer
Cw_ph_0 ph_0 vss {0.2f*20*wire*cscale}
Cw_ckb_0 ckb_0 vss {0.2f*60*wire*cscale}
Cw_ph_1 ph_1 vss {0.2f*20*wire*cscale}
Cw_ckb_1 ckb_1 vss {0.2f*60*wire*cscale}
Cw_ph_2 ph_2 vss {0.2f*20*wire*cscale}
Cw_ckb_2 ckb_2 vss {0.2f*60*wire*cscale}
Cw_ph_3 ph_3 vss {0.2f*20*wire*cscale}
Cw_ckb_3 ckb_3 vss {0.2f*60*wire*cscale}

* four slices
Xslice0 ctlep ctlen ckb_0 cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 s0_trim_1_0 s0_trim_1_1 s0_trim_1_2 s0_trim_1_3
+ s0_trim_1_4 s0_trim_1_5 s0_trim_2_0 s0_trim_2_1 s0_trim_2_2 s0_trim_2_3 s0_trim_2_4 s0_trim_2_5
+ s0_trim_3_0 s0_trim_3_1 s0_trim_3_2 s0_trim_3_3 s0_trim_3_4 s0_trim_3_5 s0_trim_4_0 s0_trim_4_1
+ s0_trim_4_2 s0_trim_4_3 s0_trim_4_4 s0_trim_4_5 s0_trim_5_0 s0_trim_5_1 s0_trim_5_2 s0_trim_5_3
+ s0_trim_5_4 s0_trim_5_5 s0_trim_6_0 s0_trim_6_1 s0_trim_6_2 s0_trim_6_3 s0_trim_6_4 s0_trim_6_5
+ s0_trim_7_0 s0_trim_7_1 s0_trim_7_2 s0_trim_7_3 s0_trim_7_4 s0_trim_7_5
+ supply vss slice_sampler
Xslice1 ctlep ctlen ckb_1 cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 s1_trim_1_0 s1_trim_1_1 s1_trim_1_2 s1_trim_1_3
+ s1_trim_1_4 s1_trim_1_5 s1_trim_2_0 s1_trim_2_1 s1_trim_2_2 s1_trim_2_3 s1_trim_2_4 s1_trim_2_5
+ s1_trim_3_0 s1_trim_3_1 s1_trim_3_2 s1_trim_3_3 s1_trim_3_4 s1_trim_3_5 s1_trim_4_0 s1_trim_4_1
+ s1_trim_4_2 s1_trim_4_3 s1_trim_4_4 s1_trim_4_5 s1_trim_5_0 s1_trim_5_1 s1_trim_5_2 s1_trim_5_3
+ s1_trim_5_4 s1_trim_5_5 s1_trim_6_0 s1_trim_6_1 s1_trim_6_2 s1_trim_6_3 s1_trim_6_4 s1_trim_6_5
+ s1_trim_7_0 s1_trim_7_1 s1_trim_7_2 s1_trim_7_3 s1_trim_7_4 s1_trim_7_5
+ supply vss slice_sampler
Xslice2 ctlep ctlen ckb_2 cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 s2_trim_1_0 s2_trim_1_1 s2_trim_1_2 s2_trim_1_3
+ s2_trim_1_4 s2_trim_1_5 s2_trim_2_0 s2_trim_2_1 s2_trim_2_2 s2_trim_2_3 s2_trim_2_4 s2_trim_2_5
+ s2_trim_3_0 s2_trim_3_1 s2_trim_3_2 s2_trim_3_3 s2_trim_3_4 s2_trim_3_5 s2_trim_4_0 s2_trim_4_1
+ s2_trim_4_2 s2_trim_4_3 s2_trim_4_4 s2_trim_4_5 s2_trim_5_0 s2_trim_5_1 s2_trim_5_2 s2_trim_5_3
+ s2_trim_5_4 s2_trim_5_5 s2_trim_6_0 s2_trim_6_1 s2_trim_6_2 s2_trim_6_3 s2_trim_6_4 s2_trim_6_5
+ s2_trim_7_0 s2_trim_7_1 s2_trim_7_2 s2_trim_7_3 s2_trim_7_4 s2_trim_7_5
+ supply vss slice_sampler
Xslice3 ctlep ctlen ckb_3 cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 s3_trim_1_0 s3_trim_1_1 s3_trim_1_2 s3_trim_1_3
+ s3_trim_1_4 s3_trim_1_5 s3_trim_2_0 s3_trim_2_1 s3_trim_2_2 s3_trim_2_3 s3_trim_2_4 s3_trim_2_5
+ s3_trim_3_0 s3_trim_3_1 s3_trim_3_2 s3_trim_3_3 s3_trim_3_4 s3_trim_3_5 s3_trim_4_0 s3_trim_4_1
+ s3_trim_4_2 s3_trim_4_3 s3_trim_4_4 s3_trim_4_5 s3_trim_5_0 s3_trim_5_1 s3_trim_5_2 s3_trim_5_3
+ s3_trim_5_4 s3_trim_5_5 s3_trim_6_0 s3_trim_6_1 s3_trim_6_2 s3_trim_6_3 s3_trim_6_4 s3_trim_6_5
+ s3_trim_7_0 s3_trim_7_1 s3_trim_7_2 s3_trim_7_3 s3_trim_7_4 s3_trim_7_5
+ supply vss slice_sampler

.ends front_sampler
