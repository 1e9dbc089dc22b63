* ==============================================================================
* front_end.sp    lane analog path from pads to four slice codes
* ==============================================================================

.subckt front_end padp padn ph_0 ph_1 ph_2 ph_3 ibias cal_en cal_sel_0 cal_sel_1 cal_sel_2 span_0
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
+ s3_trim_7_0 s3_trim_7_1 s3_trim_7_2 s3_trim_7_3 s3_trim_7_4 s3_trim_7_5 code0_0 code0_1 code0_2
+ code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2 ckb_0 ckb_1 ckb_2 ckb_3
+ supply vss
+ s0_dvt_sig_1=0 s0_dvt_sig_2=0 s0_dvt_sig_3=0 s0_dvt_sig_4=0 s0_dvt_sig_5=0 s0_dvt_sig_6=0
+ s0_dvt_sig_7=0 s0_dvt_ref_1=0 s0_dvt_ref_2=0 s0_dvt_ref_3=0 s0_dvt_ref_4=0 s0_dvt_ref_5=0
+ s0_dvt_ref_6=0 s0_dvt_ref_7=0 s1_dvt_sig_1=0 s1_dvt_sig_2=0 s1_dvt_sig_3=0 s1_dvt_sig_4=0
+ s1_dvt_sig_5=0 s1_dvt_sig_6=0 s1_dvt_sig_7=0 s1_dvt_ref_1=0 s1_dvt_ref_2=0 s1_dvt_ref_3=0
+ s1_dvt_ref_4=0 s1_dvt_ref_5=0 s1_dvt_ref_6=0 s1_dvt_ref_7=0 s2_dvt_sig_1=0 s2_dvt_sig_2=0
+ s2_dvt_sig_3=0 s2_dvt_sig_4=0 s2_dvt_sig_5=0 s2_dvt_sig_6=0 s2_dvt_sig_7=0 s2_dvt_ref_1=0
+ s2_dvt_ref_2=0 s2_dvt_ref_3=0 s2_dvt_ref_4=0 s2_dvt_ref_5=0 s2_dvt_ref_6=0 s2_dvt_ref_7=0
+ s3_dvt_sig_1=0 s3_dvt_sig_2=0 s3_dvt_sig_3=0 s3_dvt_sig_4=0 s3_dvt_sig_5=0 s3_dvt_sig_6=0
+ s3_dvt_sig_7=0 s3_dvt_ref_1=0 s3_dvt_ref_2=0 s3_dvt_ref_3=0 s3_dvt_ref_4=0 s3_dvt_ref_5=0
+ s3_dvt_ref_6=0 s3_dvt_ref_7=0 ctle_dvt=0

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
+ dvt={ctle_dvt}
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
+ s0_trim_7_0 s0_trim_7_1 s0_trim_7_2 s0_trim_7_3 s0_trim_7_4 s0_trim_7_5 code0_0 code0_1 code0_2
+ supply vss slice
+ dvt_sig_1={s0_dvt_sig_1} dvt_sig_2={s0_dvt_sig_2} dvt_sig_3={s0_dvt_sig_3}
+ dvt_sig_4={s0_dvt_sig_4} dvt_sig_5={s0_dvt_sig_5} dvt_sig_6={s0_dvt_sig_6}
+ dvt_sig_7={s0_dvt_sig_7} dvt_ref_1={s0_dvt_ref_1} dvt_ref_2={s0_dvt_ref_2}
+ dvt_ref_3={s0_dvt_ref_3} dvt_ref_4={s0_dvt_ref_4} dvt_ref_5={s0_dvt_ref_5}
+ dvt_ref_6={s0_dvt_ref_6} dvt_ref_7={s0_dvt_ref_7}
Xslice1 ctlep ctlen ckb_1 cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 s1_trim_1_0 s1_trim_1_1 s1_trim_1_2 s1_trim_1_3
+ s1_trim_1_4 s1_trim_1_5 s1_trim_2_0 s1_trim_2_1 s1_trim_2_2 s1_trim_2_3 s1_trim_2_4 s1_trim_2_5
+ s1_trim_3_0 s1_trim_3_1 s1_trim_3_2 s1_trim_3_3 s1_trim_3_4 s1_trim_3_5 s1_trim_4_0 s1_trim_4_1
+ s1_trim_4_2 s1_trim_4_3 s1_trim_4_4 s1_trim_4_5 s1_trim_5_0 s1_trim_5_1 s1_trim_5_2 s1_trim_5_3
+ s1_trim_5_4 s1_trim_5_5 s1_trim_6_0 s1_trim_6_1 s1_trim_6_2 s1_trim_6_3 s1_trim_6_4 s1_trim_6_5
+ s1_trim_7_0 s1_trim_7_1 s1_trim_7_2 s1_trim_7_3 s1_trim_7_4 s1_trim_7_5 code1_0 code1_1 code1_2
+ supply vss slice
+ dvt_sig_1={s1_dvt_sig_1} dvt_sig_2={s1_dvt_sig_2} dvt_sig_3={s1_dvt_sig_3}
+ dvt_sig_4={s1_dvt_sig_4} dvt_sig_5={s1_dvt_sig_5} dvt_sig_6={s1_dvt_sig_6}
+ dvt_sig_7={s1_dvt_sig_7} dvt_ref_1={s1_dvt_ref_1} dvt_ref_2={s1_dvt_ref_2}
+ dvt_ref_3={s1_dvt_ref_3} dvt_ref_4={s1_dvt_ref_4} dvt_ref_5={s1_dvt_ref_5}
+ dvt_ref_6={s1_dvt_ref_6} dvt_ref_7={s1_dvt_ref_7}
Xslice2 ctlep ctlen ckb_2 cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 s2_trim_1_0 s2_trim_1_1 s2_trim_1_2 s2_trim_1_3
+ s2_trim_1_4 s2_trim_1_5 s2_trim_2_0 s2_trim_2_1 s2_trim_2_2 s2_trim_2_3 s2_trim_2_4 s2_trim_2_5
+ s2_trim_3_0 s2_trim_3_1 s2_trim_3_2 s2_trim_3_3 s2_trim_3_4 s2_trim_3_5 s2_trim_4_0 s2_trim_4_1
+ s2_trim_4_2 s2_trim_4_3 s2_trim_4_4 s2_trim_4_5 s2_trim_5_0 s2_trim_5_1 s2_trim_5_2 s2_trim_5_3
+ s2_trim_5_4 s2_trim_5_5 s2_trim_6_0 s2_trim_6_1 s2_trim_6_2 s2_trim_6_3 s2_trim_6_4 s2_trim_6_5
+ s2_trim_7_0 s2_trim_7_1 s2_trim_7_2 s2_trim_7_3 s2_trim_7_4 s2_trim_7_5 code2_0 code2_1 code2_2
+ supply vss slice
+ dvt_sig_1={s2_dvt_sig_1} dvt_sig_2={s2_dvt_sig_2} dvt_sig_3={s2_dvt_sig_3}
+ dvt_sig_4={s2_dvt_sig_4} dvt_sig_5={s2_dvt_sig_5} dvt_sig_6={s2_dvt_sig_6}
+ dvt_sig_7={s2_dvt_sig_7} dvt_ref_1={s2_dvt_ref_1} dvt_ref_2={s2_dvt_ref_2}
+ dvt_ref_3={s2_dvt_ref_3} dvt_ref_4={s2_dvt_ref_4} dvt_ref_5={s2_dvt_ref_5}
+ dvt_ref_6={s2_dvt_ref_6} dvt_ref_7={s2_dvt_ref_7}
Xslice3 ctlep ctlen ckb_3 cal_en calp caln refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1
+ refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 s3_trim_1_0 s3_trim_1_1 s3_trim_1_2 s3_trim_1_3
+ s3_trim_1_4 s3_trim_1_5 s3_trim_2_0 s3_trim_2_1 s3_trim_2_2 s3_trim_2_3 s3_trim_2_4 s3_trim_2_5
+ s3_trim_3_0 s3_trim_3_1 s3_trim_3_2 s3_trim_3_3 s3_trim_3_4 s3_trim_3_5 s3_trim_4_0 s3_trim_4_1
+ s3_trim_4_2 s3_trim_4_3 s3_trim_4_4 s3_trim_4_5 s3_trim_5_0 s3_trim_5_1 s3_trim_5_2 s3_trim_5_3
+ s3_trim_5_4 s3_trim_5_5 s3_trim_6_0 s3_trim_6_1 s3_trim_6_2 s3_trim_6_3 s3_trim_6_4 s3_trim_6_5
+ s3_trim_7_0 s3_trim_7_1 s3_trim_7_2 s3_trim_7_3 s3_trim_7_4 s3_trim_7_5 code3_0 code3_1 code3_2
+ supply vss slice
+ dvt_sig_1={s3_dvt_sig_1} dvt_sig_2={s3_dvt_sig_2} dvt_sig_3={s3_dvt_sig_3}
+ dvt_sig_4={s3_dvt_sig_4} dvt_sig_5={s3_dvt_sig_5} dvt_sig_6={s3_dvt_sig_6}
+ dvt_sig_7={s3_dvt_sig_7} dvt_ref_1={s3_dvt_ref_1} dvt_ref_2={s3_dvt_ref_2}
+ dvt_ref_3={s3_dvt_ref_3} dvt_ref_4={s3_dvt_ref_4} dvt_ref_5={s3_dvt_ref_5}
+ dvt_ref_6={s3_dvt_ref_6} dvt_ref_7={s3_dvt_ref_7}
Cw_code0_0 code0_0 vss {0.2f*40*wire*cscale}
Cw_code0_1 code0_1 vss {0.2f*40*wire*cscale}
Cw_code0_2 code0_2 vss {0.2f*40*wire*cscale}
Cw_code1_0 code1_0 vss {0.2f*40*wire*cscale}
Cw_code1_1 code1_1 vss {0.2f*40*wire*cscale}
Cw_code1_2 code1_2 vss {0.2f*40*wire*cscale}
Cw_code2_0 code2_0 vss {0.2f*40*wire*cscale}
Cw_code2_1 code2_1 vss {0.2f*40*wire*cscale}
Cw_code2_2 code2_2 vss {0.2f*40*wire*cscale}
Cw_code3_0 code3_0 vss {0.2f*40*wire*cscale}
Cw_code3_1 code3_1 vss {0.2f*40*wire*cscale}
Cw_code3_2 code3_2 vss {0.2f*40*wire*cscale}

.ends front_end
