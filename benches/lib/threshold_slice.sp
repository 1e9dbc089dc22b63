* ==============================================================================
* threshold_slice.sp    slice with the encoder's first rank as latch load
* ==============================================================================

* The thresholds depend on the comparators, the track switch, the hold node and the
* ladder, and on the load that the SR latch outputs drive. The encoder's first rank
* (both full adders and the t_7 inverter, with their wire loads) is kept as that
* load. The rest of the encoder, the code route and the retimer pins are left out,
* because nothing behind the first rank reaches a latch output within a conversion.

.subckt threshold_slice inp inn clk cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4
+ trim_3_5 trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_5_0 trim_5_1 trim_5_2 trim_5_3
+ trim_5_4 trim_5_5 trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_7_0 trim_7_1 trim_7_2
+ trim_7_3 trim_7_4 trim_7_5 supply vss
+ dvt_sig_1=0 dvt_sig_2=0 dvt_sig_3=0 dvt_sig_4=0 dvt_sig_5=0 dvt_sig_6=0 dvt_sig_7=0 dvt_ref_1=0
+ dvt_ref_2=0 dvt_ref_3=0 dvt_ref_4=0 dvt_ref_5=0 dvt_ref_6=0 dvt_ref_7=0

* track and hold
Xhold inp inn clk cal_en calp caln holdp holdn supply vss track_hold
Cw_holdp holdp vss {0.2f*20*wire*cscale}
Cw_holdn holdn vss {0.2f*20*wire*cscale}

* seven comparators
Xcomp1 holdp holdn refp_1 refn_1 clk trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 t_1 tb_1 supply vss comparator
+ dvt_sig={dvt_sig_1} dvt_ref={dvt_ref_1}
Xcomp2 holdp holdn refp_2 refn_2 clk trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 t_2 tb_2 supply vss comparator
+ dvt_sig={dvt_sig_2} dvt_ref={dvt_ref_2}
Xcomp3 holdp holdn refp_3 refn_3 clk trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 t_3 tb_3 supply vss comparator
+ dvt_sig={dvt_sig_3} dvt_ref={dvt_ref_3}
Xcomp4 holdp holdn refp_4 refn_4 clk trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 t_4 tb_4 supply vss comparator
+ dvt_sig={dvt_sig_4} dvt_ref={dvt_ref_4}
Xcomp5 holdp holdn refp_5 refn_5 clk trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 t_5 tb_5 supply vss comparator
+ dvt_sig={dvt_sig_5} dvt_ref={dvt_ref_5}
Xcomp6 holdp holdn refp_6 refn_6 clk trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 t_6 tb_6 supply vss comparator
+ dvt_sig={dvt_sig_6} dvt_ref={dvt_ref_6}
Xcomp7 holdp holdn refp_7 refn_7 clk trim_7_0 trim_7_1 trim_7_2 trim_7_3 trim_7_4 trim_7_5 t_7 tb_7 supply vss comparator
+ dvt_sig={dvt_sig_7} dvt_ref={dvt_ref_7}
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

* encoder first rank
Xfa1 t_1 t_2 t_3 c1b s1b supply vss encoder_fa
Xfa2 t_4 t_5 t_6 c2b s2b supply vss encoder_fa
Nt7p t7b t_7 supply supply pmos_slvt l=20n nfin=1
Nt7n t7b t_7 vss vss nmos_slvt l=20n nfin=1
Cw_c1b c1b vss {0.15f*wire*cscale}
Cw_s1b s1b vss {0.15f*wire*cscale}
Cw_c2b c2b vss {0.15f*wire*cscale}
Cw_s2b s2b vss {0.15f*wire*cscale}
Cw_t7b t7b vss {0.15f*wire*cscale}

.ends threshold_slice
