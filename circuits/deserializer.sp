* ==============================================================================
* deserializer.sp    8-code words at 2 GHz to 16 codes at 1 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* latch, open while p is high
* ------------------------------------------------------------------------------
.subckt deserializer_latch d p pb q vdd vss

Nt1n    x      p      d      vss nmos_lvt  l=20n nfin=1   $ one fin, least pulse load
Nt1p    x      pb     d      vdd pmos_lvt  l=20n nfin=1
Ni1p    xb     x      vdd    vdd pmos_lvt  l=20n nfin=1
Ni1n    xb     x      vss    vss nmos_lvt  l=20n nfin=1
Nf1p    q      xb     vdd    vdd pmos_lvt  l=20n nfin=1   $ output and keeper
Nf1n    q      xb     vss    vss nmos_lvt  l=20n nfin=1
Ng1n    x      pb     q      vss nmos_lvt  l=20n nfin=1
Ng1p    x      p      q      vdd pmos_lvt  l=20n nfin=1

* wire loads
Cw_x  x  vss {0.15f*wire*cscale}
Cw_xb xb vss {0.15f*wire*cscale}

.ends deserializer_latch

* ------------------------------------------------------------------------------
* three-bit latch
* ------------------------------------------------------------------------------
.subckt deserializer_latch3 d_0 d_1 d_2 p pb q_0 q_1 q_2 vdd vss
X0 d_0 p pb q_0 vdd vss deserializer_latch
X1 d_1 p pb q_1 vdd vss deserializer_latch
X2 d_2 p pb q_2 vdd vss deserializer_latch
.ends deserializer_latch3

* ------------------------------------------------------------------------------
* deserializer
* ------------------------------------------------------------------------------
.subckt deserializer word8_0 word8_1 word8_2 word8_3 word8_4 word8_5 word8_6 word8_7 word8_8 word8_9
+ word8_10 word8_11 word8_12 word8_13 word8_14 word8_15 word8_16 word8_17 word8_18 word8_19 word8_20
+ word8_21 word8_22 word8_23 clk2 clk1 word16_0 word16_1 word16_2 word16_3 word16_4 word16_5
+ word16_6 word16_7 word16_8 word16_9 word16_10 word16_11 word16_12 word16_13 word16_14 word16_15
+ word16_16 word16_17 word16_18 word16_19 word16_20 word16_21 word16_22 word16_23 word16_24
+ word16_25 word16_26 word16_27 word16_28 word16_29 word16_30 word16_31 word16_32 word16_33
+ word16_34 word16_35 word16_36 word16_37 word16_38 word16_39 word16_40 word16_41 word16_42
+ word16_43 word16_44 word16_45 word16_46 word16_47 vdd vss

* Both halves are timed from clk1 alone, so clk2 has no load here. clk1 rises
* as clk2 falls, in the middle of each word8 period.

* pulse generator on clk1
Nwg1p   wg1    clk1   vdd    vdd pmos_lvt  l=20n nfin=2
Nwg1n   wg1    clk1   vss    vss nmos_lvt  l=20n nfin=2
Nwg2p   wg2    wg1    vdd    vdd pmos_lvt  l=20n nfin=2
Nwg2n   wg2    wg1    vss    vss nmos_lvt  l=20n nfin=2
Nwd0p   wd0    wg2    vdd    vdd pmos_lvt  l=20n nfin=1   $ seven stages, pulse 26 to 51 ps
Nwd0n   wd0    wg2    vss    vss nmos_lvt  l=20n nfin=1
Nwd1p   wd1    wd0    vdd    vdd pmos_lvt  l=20n nfin=1
Nwd1n   wd1    wd0    vss    vss nmos_lvt  l=20n nfin=1
Nwd2p   wd2    wd1    vdd    vdd pmos_lvt  l=20n nfin=1
Nwd2n   wd2    wd1    vss    vss nmos_lvt  l=20n nfin=1
Nwd3p   wd3    wd2    vdd    vdd pmos_lvt  l=20n nfin=1
Nwd3n   wd3    wd2    vss    vss nmos_lvt  l=20n nfin=1
Nwd4p   wd4    wd3    vdd    vdd pmos_lvt  l=20n nfin=1
Nwd4n   wd4    wd3    vss    vss nmos_lvt  l=20n nfin=1
Nwd5p   wd5    wd4    vdd    vdd pmos_lvt  l=20n nfin=1
Nwd5n   wd5    wd4    vss    vss nmos_lvt  l=20n nfin=1
Nwd6p   wd6    wd5    vdd    vdd pmos_lvt  l=20n nfin=1
Nwd6n   wd6    wd5    vss    vss nmos_lvt  l=20n nfin=1
Nwa1    wx     wg2    vdd    vdd pmos_lvt  l=20n nfin=4   $ nand drives the pulse buffer
Nwa2    wx     wd6    vdd    vdd pmos_lvt  l=20n nfin=4
Nwa3    wx     wg2    ws     vss nmos_lvt  l=20n nfin=4
Nwa4    ws     wd6    vss    vss nmos_lvt  l=20n nfin=4
Nwpp    wp     wx     vdd    vdd pmos_lvt  l=20n nfin=12   $ 48 latches
Nwpn    wp     wx     vss    vss nmos_lvt  l=20n nfin=12
Nwnp    wpb    wp     vdd    vdd pmos_lvt  l=20n nfin=12
Nwnn    wpb    wp     vss    vss nmos_lvt  l=20n nfin=12

* The previous-word latches need no flip-flops. They open while clk1 is high,
* four stages after wd6 has closed the pulse, and hold through the low half,
* so at the next pulse they carry the word8 that arrived 250 ps before clk1
* fell, beside the word8 that followed it.
Nhe1p   he1    wd6    vdd    vdd pmos_lvt  l=20n nfin=1
Nhe1n   he1    wd6    vss    vss nmos_lvt  l=20n nfin=1
Nhe2p   he2    he1    vdd    vdd pmos_lvt  l=20n nfin=1
Nhe2n   he2    he1    vss    vss nmos_lvt  l=20n nfin=1
Nhe3p   he3    he2    vdd    vdd pmos_lvt  l=20n nfin=2
Nhe3n   he3    he2    vss    vss nmos_lvt  l=20n nfin=2
Nhpbp   hpb    he3    vdd    vdd pmos_lvt  l=20n nfin=8   $ 24 latches and the last stage
Nhpbn   hpb    he3    vss    vss nmos_lvt  l=20n nfin=8
Nhpp    hp     hpb    vdd    vdd pmos_lvt  l=20n nfin=8   $ 24 latches
Nhpn    hp     hpb    vss    vss nmos_lvt  l=20n nfin=8

* previous word
Xh0   word8_0 word8_1 word8_2 hp   hpb   h_0 h_1 h_2 vdd vss deserializer_latch3
Xh1   word8_3 word8_4 word8_5 hp   hpb   h_3 h_4 h_5 vdd vss deserializer_latch3
Xh2   word8_6 word8_7 word8_8 hp   hpb   h_6 h_7 h_8 vdd vss deserializer_latch3
Xh3   word8_9 word8_10 word8_11 hp   hpb   h_9 h_10 h_11 vdd vss deserializer_latch3
Xh4   word8_12 word8_13 word8_14 hp   hpb   h_12 h_13 h_14 vdd vss deserializer_latch3
Xh5   word8_15 word8_16 word8_17 hp   hpb   h_15 h_16 h_17 vdd vss deserializer_latch3
Xh6   word8_18 word8_19 word8_20 hp   hpb   h_18 h_19 h_20 vdd vss deserializer_latch3
Xh7   word8_21 word8_22 word8_23 hp   hpb   h_21 h_22 h_23 vdd vss deserializer_latch3

* word latches on the pulse, previous word in the low half
Xw0   h_0 h_1 h_2 wp   wpb   word16_0 word16_1 word16_2 vdd vss deserializer_latch3
Xw1   h_3 h_4 h_5 wp   wpb   word16_3 word16_4 word16_5 vdd vss deserializer_latch3
Xw2   h_6 h_7 h_8 wp   wpb   word16_6 word16_7 word16_8 vdd vss deserializer_latch3
Xw3   h_9 h_10 h_11 wp   wpb   word16_9 word16_10 word16_11 vdd vss deserializer_latch3
Xw4   h_12 h_13 h_14 wp   wpb   word16_12 word16_13 word16_14 vdd vss deserializer_latch3
Xw5   h_15 h_16 h_17 wp   wpb   word16_15 word16_16 word16_17 vdd vss deserializer_latch3
Xw6   h_18 h_19 h_20 wp   wpb   word16_18 word16_19 word16_20 vdd vss deserializer_latch3
Xw7   h_21 h_22 h_23 wp   wpb   word16_21 word16_22 word16_23 vdd vss deserializer_latch3
Xw8   word8_0 word8_1 word8_2 wp   wpb   word16_24 word16_25 word16_26 vdd vss deserializer_latch3
Xw9   word8_3 word8_4 word8_5 wp   wpb   word16_27 word16_28 word16_29 vdd vss deserializer_latch3
Xw10  word8_6 word8_7 word8_8 wp   wpb   word16_30 word16_31 word16_32 vdd vss deserializer_latch3
Xw11  word8_9 word8_10 word8_11 wp   wpb   word16_33 word16_34 word16_35 vdd vss deserializer_latch3
Xw12  word8_12 word8_13 word8_14 wp   wpb   word16_36 word16_37 word16_38 vdd vss deserializer_latch3
Xw13  word8_15 word8_16 word8_17 wp   wpb   word16_39 word16_40 word16_41 vdd vss deserializer_latch3
Xw14  word8_18 word8_19 word8_20 wp   wpb   word16_42 word16_43 word16_44 vdd vss deserializer_latch3
Xw15  word8_21 word8_22 word8_23 wp   wpb   word16_45 word16_46 word16_47 vdd vss deserializer_latch3

* wire loads
Cw_wg1  wg1  vss {0.15f*wire*cscale}
Cw_wg2  wg2  vss {0.15f*wire*cscale}
Cw_wd0  wd0  vss {0.15f*wire*cscale}
Cw_wd1  wd1  vss {0.15f*wire*cscale}
Cw_wd2  wd2  vss {0.15f*wire*cscale}
Cw_wd3  wd3  vss {0.15f*wire*cscale}
Cw_wd4  wd4  vss {0.15f*wire*cscale}
Cw_wd5  wd5  vss {0.15f*wire*cscale}
Cw_wd6  wd6  vss {0.15f*wire*cscale}
Cw_wx   wx   vss {0.15f*wire*cscale}
Cw_ws   ws   vss {0.15f*wire*cscale}
Cw_wp   wp   vss {0.15f*wire*cscale}
Cw_wpb  wpb  vss {0.15f*wire*cscale}
Cw_he1  he1  vss {0.15f*wire*cscale}
Cw_he2  he2  vss {0.15f*wire*cscale}
Cw_he3  he3  vss {0.15f*wire*cscale}
Cw_hp   hp   vss {0.15f*wire*cscale}
Cw_hpb  hpb  vss {0.15f*wire*cscale}
Cw_h_0  h_0  vss {0.15f*wire*cscale}
Cw_h_1  h_1  vss {0.15f*wire*cscale}
Cw_h_2  h_2  vss {0.15f*wire*cscale}
Cw_h_3  h_3  vss {0.15f*wire*cscale}
Cw_h_4  h_4  vss {0.15f*wire*cscale}
Cw_h_5  h_5  vss {0.15f*wire*cscale}
Cw_h_6  h_6  vss {0.15f*wire*cscale}
Cw_h_7  h_7  vss {0.15f*wire*cscale}
Cw_h_8  h_8  vss {0.15f*wire*cscale}
Cw_h_9  h_9  vss {0.15f*wire*cscale}
Cw_h_10 h_10 vss {0.15f*wire*cscale}
Cw_h_11 h_11 vss {0.15f*wire*cscale}
Cw_h_12 h_12 vss {0.15f*wire*cscale}
Cw_h_13 h_13 vss {0.15f*wire*cscale}
Cw_h_14 h_14 vss {0.15f*wire*cscale}
Cw_h_15 h_15 vss {0.15f*wire*cscale}
Cw_h_16 h_16 vss {0.15f*wire*cscale}
Cw_h_17 h_17 vss {0.15f*wire*cscale}
Cw_h_18 h_18 vss {0.15f*wire*cscale}
Cw_h_19 h_19 vss {0.15f*wire*cscale}
Cw_h_20 h_20 vss {0.15f*wire*cscale}
Cw_h_21 h_21 vss {0.15f*wire*cscale}
Cw_h_22 h_22 vss {0.15f*wire*cscale}
Cw_h_23 h_23 vss {0.15f*wire*cscale}

.ends deserializer
