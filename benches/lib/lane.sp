* ==============================================================================
* lane.sp    receiver lane from pads to the 1 GHz word
* ==============================================================================

.subckt lane padp padn ph_0 ph_1 ph_2 ph_3 ibias cal_en cal_sel_0 cal_sel_1 cal_sel_2 span_0 span_1
+ ctle_trim_0 ctle_trim_1 ctle_trim_2 ctle_trim_3 ctle_trim_4 s0_trim_1_0 s0_trim_1_1 s0_trim_1_2
+ s0_trim_1_3 s0_trim_1_4 s0_trim_1_5 s0_trim_2_0 s0_trim_2_1 s0_trim_2_2 s0_trim_2_3 s0_trim_2_4
+ s0_trim_2_5 s0_trim_3_0 s0_trim_3_1 s0_trim_3_2 s0_trim_3_3 s0_trim_3_4 s0_trim_3_5 s0_trim_4_0
+ s0_trim_4_1 s0_trim_4_2 s0_trim_4_3 s0_trim_4_4 s0_trim_4_5 s0_trim_5_0 s0_trim_5_1 s0_trim_5_2
+ s0_trim_5_3 s0_trim_5_4 s0_trim_5_5 s0_trim_6_0 s0_trim_6_1 s0_trim_6_2 s0_trim_6_3 s0_trim_6_4
+ s0_trim_6_5 s0_trim_7_0 s0_trim_7_1 s0_trim_7_2 s0_trim_7_3 s0_trim_7_4 s0_trim_7_5 s1_trim_1_0
+ s1_trim_1_1 s1_trim_1_2 s1_trim_1_3 s1_trim_1_4 s1_trim_1_5 s1_trim_2_0 s1_trim_2_1 s1_trim_2_2
+ s1_trim_2_3 s1_trim_2_4 s1_trim_2_5 s1_trim_3_0 s1_trim_3_1 s1_trim_3_2 s1_trim_3_3 s1_trim_3_4
+ s1_trim_3_5 s1_trim_4_0 s1_trim_4_1 s1_trim_4_2 s1_trim_4_3 s1_trim_4_4 s1_trim_4_5 s1_trim_5_0
+ s1_trim_5_1 s1_trim_5_2 s1_trim_5_3 s1_trim_5_4 s1_trim_5_5 s1_trim_6_0 s1_trim_6_1 s1_trim_6_2
+ s1_trim_6_3 s1_trim_6_4 s1_trim_6_5 s1_trim_7_0 s1_trim_7_1 s1_trim_7_2 s1_trim_7_3 s1_trim_7_4
+ s1_trim_7_5 s2_trim_1_0 s2_trim_1_1 s2_trim_1_2 s2_trim_1_3 s2_trim_1_4 s2_trim_1_5 s2_trim_2_0
+ s2_trim_2_1 s2_trim_2_2 s2_trim_2_3 s2_trim_2_4 s2_trim_2_5 s2_trim_3_0 s2_trim_3_1 s2_trim_3_2
+ s2_trim_3_3 s2_trim_3_4 s2_trim_3_5 s2_trim_4_0 s2_trim_4_1 s2_trim_4_2 s2_trim_4_3 s2_trim_4_4
+ s2_trim_4_5 s2_trim_5_0 s2_trim_5_1 s2_trim_5_2 s2_trim_5_3 s2_trim_5_4 s2_trim_5_5 s2_trim_6_0
+ s2_trim_6_1 s2_trim_6_2 s2_trim_6_3 s2_trim_6_4 s2_trim_6_5 s2_trim_7_0 s2_trim_7_1 s2_trim_7_2
+ s2_trim_7_3 s2_trim_7_4 s2_trim_7_5 s3_trim_1_0 s3_trim_1_1 s3_trim_1_2 s3_trim_1_3 s3_trim_1_4
+ s3_trim_1_5 s3_trim_2_0 s3_trim_2_1 s3_trim_2_2 s3_trim_2_3 s3_trim_2_4 s3_trim_2_5 s3_trim_3_0
+ s3_trim_3_1 s3_trim_3_2 s3_trim_3_3 s3_trim_3_4 s3_trim_3_5 s3_trim_4_0 s3_trim_4_1 s3_trim_4_2
+ s3_trim_4_3 s3_trim_4_4 s3_trim_4_5 s3_trim_5_0 s3_trim_5_1 s3_trim_5_2 s3_trim_5_3 s3_trim_5_4
+ s3_trim_5_5 s3_trim_6_0 s3_trim_6_1 s3_trim_6_2 s3_trim_6_3 s3_trim_6_4 s3_trim_6_5 s3_trim_7_0
+ s3_trim_7_1 s3_trim_7_2 s3_trim_7_3 s3_trim_7_4 s3_trim_7_5 word16_0 word16_1 word16_2 word16_3
+ word16_4 word16_5 word16_6 word16_7 word16_8 word16_9 word16_10 word16_11 word16_12 word16_13
+ word16_14 word16_15 word16_16 word16_17 word16_18 word16_19 word16_20 word16_21 word16_22
+ word16_23 word16_24 word16_25 word16_26 word16_27 word16_28 word16_29 word16_30 word16_31
+ word16_32 word16_33 word16_34 word16_35 word16_36 word16_37 word16_38 word16_39 word16_40
+ word16_41 word16_42 word16_43 word16_44 word16_45 word16_46 word16_47 clk1 supply vss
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

* analog path
Xfront padp padn ph_0 ph_1 ph_2 ph_3 ibias cal_en cal_sel_0 cal_sel_1 cal_sel_2 span_0 span_1
+ ctle_trim_0 ctle_trim_1 ctle_trim_2 ctle_trim_3 ctle_trim_4 s0_trim_1_0 s0_trim_1_1 s0_trim_1_2
+ s0_trim_1_3 s0_trim_1_4 s0_trim_1_5 s0_trim_2_0 s0_trim_2_1 s0_trim_2_2 s0_trim_2_3 s0_trim_2_4
+ s0_trim_2_5 s0_trim_3_0 s0_trim_3_1 s0_trim_3_2 s0_trim_3_3 s0_trim_3_4 s0_trim_3_5 s0_trim_4_0
+ s0_trim_4_1 s0_trim_4_2 s0_trim_4_3 s0_trim_4_4 s0_trim_4_5 s0_trim_5_0 s0_trim_5_1 s0_trim_5_2
+ s0_trim_5_3 s0_trim_5_4 s0_trim_5_5 s0_trim_6_0 s0_trim_6_1 s0_trim_6_2 s0_trim_6_3 s0_trim_6_4
+ s0_trim_6_5 s0_trim_7_0 s0_trim_7_1 s0_trim_7_2 s0_trim_7_3 s0_trim_7_4 s0_trim_7_5 s1_trim_1_0
+ s1_trim_1_1 s1_trim_1_2 s1_trim_1_3 s1_trim_1_4 s1_trim_1_5 s1_trim_2_0 s1_trim_2_1 s1_trim_2_2
+ s1_trim_2_3 s1_trim_2_4 s1_trim_2_5 s1_trim_3_0 s1_trim_3_1 s1_trim_3_2 s1_trim_3_3 s1_trim_3_4
+ s1_trim_3_5 s1_trim_4_0 s1_trim_4_1 s1_trim_4_2 s1_trim_4_3 s1_trim_4_4 s1_trim_4_5 s1_trim_5_0
+ s1_trim_5_1 s1_trim_5_2 s1_trim_5_3 s1_trim_5_4 s1_trim_5_5 s1_trim_6_0 s1_trim_6_1 s1_trim_6_2
+ s1_trim_6_3 s1_trim_6_4 s1_trim_6_5 s1_trim_7_0 s1_trim_7_1 s1_trim_7_2 s1_trim_7_3 s1_trim_7_4
+ s1_trim_7_5 s2_trim_1_0 s2_trim_1_1 s2_trim_1_2 s2_trim_1_3 s2_trim_1_4 s2_trim_1_5 s2_trim_2_0
+ s2_trim_2_1 s2_trim_2_2 s2_trim_2_3 s2_trim_2_4 s2_trim_2_5 s2_trim_3_0 s2_trim_3_1 s2_trim_3_2
+ s2_trim_3_3 s2_trim_3_4 s2_trim_3_5 s2_trim_4_0 s2_trim_4_1 s2_trim_4_2 s2_trim_4_3 s2_trim_4_4
+ s2_trim_4_5 s2_trim_5_0 s2_trim_5_1 s2_trim_5_2 s2_trim_5_3 s2_trim_5_4 s2_trim_5_5 s2_trim_6_0
+ s2_trim_6_1 s2_trim_6_2 s2_trim_6_3 s2_trim_6_4 s2_trim_6_5 s2_trim_7_0 s2_trim_7_1 s2_trim_7_2
+ s2_trim_7_3 s2_trim_7_4 s2_trim_7_5 s3_trim_1_0 s3_trim_1_1 s3_trim_1_2 s3_trim_1_3 s3_trim_1_4
+ s3_trim_1_5 s3_trim_2_0 s3_trim_2_1 s3_trim_2_2 s3_trim_2_3 s3_trim_2_4 s3_trim_2_5 s3_trim_3_0
+ s3_trim_3_1 s3_trim_3_2 s3_trim_3_3 s3_trim_3_4 s3_trim_3_5 s3_trim_4_0 s3_trim_4_1 s3_trim_4_2
+ s3_trim_4_3 s3_trim_4_4 s3_trim_4_5 s3_trim_5_0 s3_trim_5_1 s3_trim_5_2 s3_trim_5_3 s3_trim_5_4
+ s3_trim_5_5 s3_trim_6_0 s3_trim_6_1 s3_trim_6_2 s3_trim_6_3 s3_trim_6_4 s3_trim_6_5 s3_trim_7_0
+ s3_trim_7_1 s3_trim_7_2 s3_trim_7_3 s3_trim_7_4 s3_trim_7_5 code0_0 code0_1 code0_2 code1_0
+ code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1 code3_2 ckb_0 ckb_1 ckb_2 ckb_3 supply vss
+ front_end
+ s0_dvt_sig_1={s0_dvt_sig_1} s0_dvt_sig_2={s0_dvt_sig_2} s0_dvt_sig_3={s0_dvt_sig_3}
+ s0_dvt_sig_4={s0_dvt_sig_4} s0_dvt_sig_5={s0_dvt_sig_5} s0_dvt_sig_6={s0_dvt_sig_6}
+ s0_dvt_sig_7={s0_dvt_sig_7} s0_dvt_ref_1={s0_dvt_ref_1} s0_dvt_ref_2={s0_dvt_ref_2}
+ s0_dvt_ref_3={s0_dvt_ref_3} s0_dvt_ref_4={s0_dvt_ref_4} s0_dvt_ref_5={s0_dvt_ref_5}
+ s0_dvt_ref_6={s0_dvt_ref_6} s0_dvt_ref_7={s0_dvt_ref_7} s1_dvt_sig_1={s1_dvt_sig_1}
+ s1_dvt_sig_2={s1_dvt_sig_2} s1_dvt_sig_3={s1_dvt_sig_3} s1_dvt_sig_4={s1_dvt_sig_4}
+ s1_dvt_sig_5={s1_dvt_sig_5} s1_dvt_sig_6={s1_dvt_sig_6} s1_dvt_sig_7={s1_dvt_sig_7}
+ s1_dvt_ref_1={s1_dvt_ref_1} s1_dvt_ref_2={s1_dvt_ref_2} s1_dvt_ref_3={s1_dvt_ref_3}
+ s1_dvt_ref_4={s1_dvt_ref_4} s1_dvt_ref_5={s1_dvt_ref_5} s1_dvt_ref_6={s1_dvt_ref_6}
+ s1_dvt_ref_7={s1_dvt_ref_7} s2_dvt_sig_1={s2_dvt_sig_1} s2_dvt_sig_2={s2_dvt_sig_2}
+ s2_dvt_sig_3={s2_dvt_sig_3} s2_dvt_sig_4={s2_dvt_sig_4} s2_dvt_sig_5={s2_dvt_sig_5}
+ s2_dvt_sig_6={s2_dvt_sig_6} s2_dvt_sig_7={s2_dvt_sig_7} s2_dvt_ref_1={s2_dvt_ref_1}
+ s2_dvt_ref_2={s2_dvt_ref_2} s2_dvt_ref_3={s2_dvt_ref_3} s2_dvt_ref_4={s2_dvt_ref_4}
+ s2_dvt_ref_5={s2_dvt_ref_5} s2_dvt_ref_6={s2_dvt_ref_6} s2_dvt_ref_7={s2_dvt_ref_7}
+ s3_dvt_sig_1={s3_dvt_sig_1} s3_dvt_sig_2={s3_dvt_sig_2} s3_dvt_sig_3={s3_dvt_sig_3}
+ s3_dvt_sig_4={s3_dvt_sig_4} s3_dvt_sig_5={s3_dvt_sig_5} s3_dvt_sig_6={s3_dvt_sig_6}
+ s3_dvt_sig_7={s3_dvt_sig_7} s3_dvt_ref_1={s3_dvt_ref_1} s3_dvt_ref_2={s3_dvt_ref_2}
+ s3_dvt_ref_3={s3_dvt_ref_3} s3_dvt_ref_4={s3_dvt_ref_4} s3_dvt_ref_5={s3_dvt_ref_5}
+ s3_dvt_ref_6={s3_dvt_ref_6} s3_dvt_ref_7={s3_dvt_ref_7} ctle_dvt={ctle_dvt}

* retiming and deserialising
* ckb_1 clocks the divider so that clk2 rises in the middle of the retimed data
Xdivider ckb_1 clk2 clk1 supply vss divider
Xretimer code0_0 code0_1 code0_2 code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1
+ code3_2 ckb_0 ckb_1 ckb_2 ckb_3 clk2 word8_0 word8_1 word8_2 word8_3 word8_4 word8_5 word8_6
+ word8_7 word8_8 word8_9 word8_10 word8_11 word8_12 word8_13 word8_14 word8_15 word8_16 word8_17
+ word8_18 word8_19 word8_20 word8_21 word8_22 word8_23 supply vss retimer
Xdeserializer word8_0 word8_1 word8_2 word8_3 word8_4 word8_5 word8_6 word8_7 word8_8 word8_9
+ word8_10 word8_11 word8_12 word8_13 word8_14 word8_15 word8_16 word8_17 word8_18 word8_19 word8_20
+ word8_21 word8_22 word8_23 clk2 clk1 word16_0 word16_1 word16_2 word16_3 word16_4 word16_5
+ word16_6 word16_7 word16_8 word16_9 word16_10 word16_11 word16_12 word16_13 word16_14 word16_15
+ word16_16 word16_17 word16_18 word16_19 word16_20 word16_21 word16_22 word16_23 word16_24
+ word16_25 word16_26 word16_27 word16_28 word16_29 word16_30 word16_31 word16_32 word16_33
+ word16_34 word16_35 word16_36 word16_37 word16_38 word16_39 word16_40 word16_41 word16_42
+ word16_43 word16_44 word16_45 word16_46 word16_47 supply vss deserializer
Cw_clk2 clk2 vss {0.2f*40*wire*cscale}
Cw_clk1 clk1 vss {0.2f*40*wire*cscale}
Cw_word8_0 word8_0 vss {0.2f*20*wire*cscale}
Cw_word8_1 word8_1 vss {0.2f*20*wire*cscale}
Cw_word8_2 word8_2 vss {0.2f*20*wire*cscale}
Cw_word8_3 word8_3 vss {0.2f*20*wire*cscale}
Cw_word8_4 word8_4 vss {0.2f*20*wire*cscale}
Cw_word8_5 word8_5 vss {0.2f*20*wire*cscale}
Cw_word8_6 word8_6 vss {0.2f*20*wire*cscale}
Cw_word8_7 word8_7 vss {0.2f*20*wire*cscale}
Cw_word8_8 word8_8 vss {0.2f*20*wire*cscale}
Cw_word8_9 word8_9 vss {0.2f*20*wire*cscale}
Cw_word8_10 word8_10 vss {0.2f*20*wire*cscale}
Cw_word8_11 word8_11 vss {0.2f*20*wire*cscale}
Cw_word8_12 word8_12 vss {0.2f*20*wire*cscale}
Cw_word8_13 word8_13 vss {0.2f*20*wire*cscale}
Cw_word8_14 word8_14 vss {0.2f*20*wire*cscale}
Cw_word8_15 word8_15 vss {0.2f*20*wire*cscale}
Cw_word8_16 word8_16 vss {0.2f*20*wire*cscale}
Cw_word8_17 word8_17 vss {0.2f*20*wire*cscale}
Cw_word8_18 word8_18 vss {0.2f*20*wire*cscale}
Cw_word8_19 word8_19 vss {0.2f*20*wire*cscale}
Cw_word8_20 word8_20 vss {0.2f*20*wire*cscale}
Cw_word8_21 word8_21 vss {0.2f*20*wire*cscale}
Cw_word8_22 word8_22 vss {0.2f*20*wire*cscale}
Cw_word8_23 word8_23 vss {0.2f*20*wire*cscale}
Cw_word16_0 word16_0 vss {0.2f*10*wire*cscale}
Cw_word16_1 word16_1 vss {0.2f*10*wire*cscale}
Cw_word16_2 word16_2 vss {0.2f*10*wire*cscale}
Cw_word16_3 word16_3 vss {0.2f*10*wire*cscale}
Cw_word16_4 word16_4 vss {0.2f*10*wire*cscale}
Cw_word16_5 word16_5 vss {0.2f*10*wire*cscale}
Cw_word16_6 word16_6 vss {0.2f*10*wire*cscale}
Cw_word16_7 word16_7 vss {0.2f*10*wire*cscale}
Cw_word16_8 word16_8 vss {0.2f*10*wire*cscale}
Cw_word16_9 word16_9 vss {0.2f*10*wire*cscale}
Cw_word16_10 word16_10 vss {0.2f*10*wire*cscale}
Cw_word16_11 word16_11 vss {0.2f*10*wire*cscale}
Cw_word16_12 word16_12 vss {0.2f*10*wire*cscale}
Cw_word16_13 word16_13 vss {0.2f*10*wire*cscale}
Cw_word16_14 word16_14 vss {0.2f*10*wire*cscale}
Cw_word16_15 word16_15 vss {0.2f*10*wire*cscale}
Cw_word16_16 word16_16 vss {0.2f*10*wire*cscale}
Cw_word16_17 word16_17 vss {0.2f*10*wire*cscale}
Cw_word16_18 word16_18 vss {0.2f*10*wire*cscale}
Cw_word16_19 word16_19 vss {0.2f*10*wire*cscale}
Cw_word16_20 word16_20 vss {0.2f*10*wire*cscale}
Cw_word16_21 word16_21 vss {0.2f*10*wire*cscale}
Cw_word16_22 word16_22 vss {0.2f*10*wire*cscale}
Cw_word16_23 word16_23 vss {0.2f*10*wire*cscale}
Cw_word16_24 word16_24 vss {0.2f*10*wire*cscale}
Cw_word16_25 word16_25 vss {0.2f*10*wire*cscale}
Cw_word16_26 word16_26 vss {0.2f*10*wire*cscale}
Cw_word16_27 word16_27 vss {0.2f*10*wire*cscale}
Cw_word16_28 word16_28 vss {0.2f*10*wire*cscale}
Cw_word16_29 word16_29 vss {0.2f*10*wire*cscale}
Cw_word16_30 word16_30 vss {0.2f*10*wire*cscale}
Cw_word16_31 word16_31 vss {0.2f*10*wire*cscale}
Cw_word16_32 word16_32 vss {0.2f*10*wire*cscale}
Cw_word16_33 word16_33 vss {0.2f*10*wire*cscale}
Cw_word16_34 word16_34 vss {0.2f*10*wire*cscale}
Cw_word16_35 word16_35 vss {0.2f*10*wire*cscale}
Cw_word16_36 word16_36 vss {0.2f*10*wire*cscale}
Cw_word16_37 word16_37 vss {0.2f*10*wire*cscale}
Cw_word16_38 word16_38 vss {0.2f*10*wire*cscale}
Cw_word16_39 word16_39 vss {0.2f*10*wire*cscale}
Cw_word16_40 word16_40 vss {0.2f*10*wire*cscale}
Cw_word16_41 word16_41 vss {0.2f*10*wire*cscale}
Cw_word16_42 word16_42 vss {0.2f*10*wire*cscale}
Cw_word16_43 word16_43 vss {0.2f*10*wire*cscale}
Cw_word16_44 word16_44 vss {0.2f*10*wire*cscale}
Cw_word16_45 word16_45 vss {0.2f*10*wire*cscale}
Cw_word16_46 word16_46 vss {0.2f*10*wire*cscale}
Cw_word16_47 word16_47 vss {0.2f*10*wire*cscale}

.ends lane
