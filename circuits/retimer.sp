* ==============================================================================
* retimer.sp   four 4 GHz slices to 8-code words at 2 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* static master-slave flip-flop, rising edge of ck
* ------------------------------------------------------------------------------
.subckt retimer_dff d ck ckb q vdd vss

* master
Nt1n    m      ckb    d      vss nmos_lvt  l=20n nfin=1   $ minimum fin, clock load
Nt1p    m      ck     d      vdd pmos_lvt  l=20n nfin=1
Ni1p    mb     m      vdd    vdd pmos_lvt  l=20n nfin=1
Ni1n    mb     m      vss    vss nmos_lvt  l=20n nfin=1
Nf1p    mf     mb     vdd    vdd pmos_lvt  l=20n nfin=1
Nf1n    mf     mb     vss    vss nmos_lvt  l=20n nfin=1
Ng1n    m      ck     mf     vss nmos_lvt  l=20n nfin=1
Ng1p    m      ckb    mf     vdd pmos_lvt  l=20n nfin=1

* slave
Nt2n    s      ck     mb     vss nmos_lvt  l=20n nfin=1
Nt2p    s      ckb    mb     vdd pmos_lvt  l=20n nfin=1
Ni2p    q      s      vdd    vdd pmos_lvt  l=20n nfin=1   $ drives one flop and wire
Ni2n    q      s      vss    vss nmos_lvt  l=20n nfin=1
Nf2p    sf     q      vdd    vdd pmos_lvt  l=20n nfin=1
Nf2n    sf     q      vss    vss nmos_lvt  l=20n nfin=1
Ng2n    s      ckb    sf     vss nmos_lvt  l=20n nfin=1
Ng2p    s      ck     sf     vdd pmos_lvt  l=20n nfin=1

* wire loads
Cw_m  m  vss {0.15f*wire*cscale}
Cw_mb mb vss {0.15f*wire*cscale}
Cw_mf mf vss {0.15f*wire*cscale}
Cw_s  s  vss {0.15f*wire*cscale}
Cw_sf sf vss {0.15f*wire*cscale}

.ends retimer_dff

* ------------------------------------------------------------------------------
* three-bit register
* ------------------------------------------------------------------------------
.subckt retimer_reg3 d_0 d_1 d_2 ck ckb q_0 q_1 q_2 vdd vss
X0 d_0 ck ckb q_0 vdd vss retimer_dff
X1 d_1 ck ckb q_1 vdd vss retimer_dff
X2 d_2 ck ckb q_2 vdd vss retimer_dff
.ends retimer_reg3

* ------------------------------------------------------------------------------
* retimer
* ------------------------------------------------------------------------------
.subckt retimer code0_0 code0_1 code0_2 code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0
+ code3_1 code3_2 clk4_0 clk4_1 clk4_2 clk4_3 clk2 word8_0 word8_1 word8_2 word8_3 word8_4 word8_5
+ word8_6 word8_7 word8_8 word8_9 word8_10 word8_11 word8_12 word8_13 word8_14 word8_15 word8_16
+ word8_17 word8_18 word8_19 word8_20 word8_21 word8_22 word8_23 vdd vss

* local clock buffers, equal input load on every phase
Nc0ap   ck0b   clk4_0 vdd    vdd pmos_lvt  l=20n nfin=8   $ same on every phase
Nc0an   ck0b   clk4_0 vss    vss nmos_lvt  l=20n nfin=8
Nc0bp   ck0    ck0b   vdd    vdd pmos_lvt  l=20n nfin=3   $ 6 flops
Nc0bn   ck0    ck0b   vss    vss nmos_lvt  l=20n nfin=3
Nc1ap   ck1b   clk4_1 vdd    vdd pmos_lvt  l=20n nfin=8
Nc1an   ck1b   clk4_1 vss    vss nmos_lvt  l=20n nfin=8
Nc1bp   ck1    ck1b   vdd    vdd pmos_lvt  l=20n nfin=2   $ 3 flops
Nc1bn   ck1    ck1b   vss    vss nmos_lvt  l=20n nfin=2
Nc2ap   ck2b   clk4_2 vdd    vdd pmos_lvt  l=20n nfin=8
Nc2an   ck2b   clk4_2 vss    vss nmos_lvt  l=20n nfin=8
Nc2bp   ck2    ck2b   vdd    vdd pmos_lvt  l=20n nfin=2   $ 3 flops
Nc2bn   ck2    ck2b   vss    vss nmos_lvt  l=20n nfin=2
Nc3ap   ck3b   clk4_3 vdd    vdd pmos_lvt  l=20n nfin=8
Nc3an   ck3b   clk4_3 vss    vss nmos_lvt  l=20n nfin=8
Nc3bp   ck3    ck3b   vdd    vdd pmos_lvt  l=20n nfin=8   $ 27 flops
Nc3bn   ck3    ck3b   vss    vss nmos_lvt  l=20n nfin=8
Ncwap   ckwb   clk2   vdd    vdd pmos_lvt  l=20n nfin=6   $ 24 flops
Ncwan   ckwb   clk2   vss    vss nmos_lvt  l=20n nfin=6
Ncwbp   ckw    ckwb   vdd    vdd pmos_lvt  l=20n nfin=8
Ncwbn   ckw    ckwb   vss    vss nmos_lvt  l=20n nfin=8

* first rank, slice i on the phase that rises 187.5 ps after it fires
Xa0   code0_0 code0_1 code0_2 ck3  ck3b  a0_0 a0_1 a0_2 vdd vss retimer_reg3
Xa1   code1_0 code1_1 code1_2 ck0  ck0b  a1_0 a1_1 a1_2 vdd vss retimer_reg3
Xa2   code2_0 code2_1 code2_2 ck1  ck1b  a2_0 a2_1 a2_2 vdd vss retimer_reg3
Xa3   code3_0 code3_1 code3_2 ck2  ck2b  a3_0 a3_1 a3_2 vdd vss retimer_reg3

* slice 3 waits one phase more to keep a long path into ck3
Xp3   a3_0 a3_1 a3_2 ck0  ck0b  p3_0 p3_1 p3_2 vdd vss retimer_reg3

* all four codes on ck3, oldest is slice 3
Xb3   p3_0 p3_1 p3_2 ck3  ck3b  b3_0 b3_1 b3_2 vdd vss retimer_reg3
Xb0   a0_0 a0_1 a0_2 ck3  ck3b  b0_0 b0_1 b0_2 vdd vss retimer_reg3
Xb1   a1_0 a1_1 a1_2 ck3  ck3b  b1_0 b1_1 b1_2 vdd vss retimer_reg3
Xb2   a2_0 a2_1 a2_2 ck3  ck3b  b2_0 b2_1 b2_2 vdd vss retimer_reg3

* previous four codes
Xd3   b3_0 b3_1 b3_2 ck3  ck3b  d3_0 d3_1 d3_2 vdd vss retimer_reg3
Xd0   b0_0 b0_1 b0_2 ck3  ck3b  d0_0 d0_1 d0_2 vdd vss retimer_reg3
Xd1   b1_0 b1_1 b1_2 ck3  ck3b  d1_0 d1_1 d1_2 vdd vss retimer_reg3
Xd2   b2_0 b2_1 b2_2 ck3  ck3b  d2_0 d2_1 d2_2 vdd vss retimer_reg3

* word register, oldest code in bits 2:0
Xw0   d3_0 d3_1 d3_2 ckw  ckwb  word8_0 word8_1 word8_2 vdd vss retimer_reg3
Xw1   d0_0 d0_1 d0_2 ckw  ckwb  word8_3 word8_4 word8_5 vdd vss retimer_reg3
Xw2   d1_0 d1_1 d1_2 ckw  ckwb  word8_6 word8_7 word8_8 vdd vss retimer_reg3
Xw3   d2_0 d2_1 d2_2 ckw  ckwb  word8_9 word8_10 word8_11 vdd vss retimer_reg3
Xw4   b3_0 b3_1 b3_2 ckw  ckwb  word8_12 word8_13 word8_14 vdd vss retimer_reg3
Xw5   b0_0 b0_1 b0_2 ckw  ckwb  word8_15 word8_16 word8_17 vdd vss retimer_reg3
Xw6   b1_0 b1_1 b1_2 ckw  ckwb  word8_18 word8_19 word8_20 vdd vss retimer_reg3
Xw7   b2_0 b2_1 b2_2 ckw  ckwb  word8_21 word8_22 word8_23 vdd vss retimer_reg3

* wire loads
Cw_ck0  ck0  vss {0.15f*wire*cscale}
Cw_ck1  ck1  vss {0.15f*wire*cscale}
Cw_ck2  ck2  vss {0.15f*wire*cscale}
Cw_ck3  ck3  vss {0.15f*wire*cscale}
Cw_ck0b ck0b vss {0.15f*wire*cscale}
Cw_ck1b ck1b vss {0.15f*wire*cscale}
Cw_ck2b ck2b vss {0.15f*wire*cscale}
Cw_ck3b ck3b vss {0.15f*wire*cscale}
Cw_ckw  ckw  vss {0.15f*wire*cscale}
Cw_ckwb ckwb vss {0.15f*wire*cscale}
Cw_a0_0 a0_0 vss {0.15f*wire*cscale}
Cw_a0_1 a0_1 vss {0.15f*wire*cscale}
Cw_a0_2 a0_2 vss {0.15f*wire*cscale}
Cw_a1_0 a1_0 vss {0.15f*wire*cscale}
Cw_a1_1 a1_1 vss {0.15f*wire*cscale}
Cw_a1_2 a1_2 vss {0.15f*wire*cscale}
Cw_a2_0 a2_0 vss {0.15f*wire*cscale}
Cw_a2_1 a2_1 vss {0.15f*wire*cscale}
Cw_a2_2 a2_2 vss {0.15f*wire*cscale}
Cw_a3_0 a3_0 vss {0.15f*wire*cscale}
Cw_a3_1 a3_1 vss {0.15f*wire*cscale}
Cw_a3_2 a3_2 vss {0.15f*wire*cscale}
Cw_p3_0 p3_0 vss {0.15f*wire*cscale}
Cw_p3_1 p3_1 vss {0.15f*wire*cscale}
Cw_p3_2 p3_2 vss {0.15f*wire*cscale}
Cw_b0_0 b0_0 vss {0.15f*wire*cscale}
Cw_b0_1 b0_1 vss {0.15f*wire*cscale}
Cw_b0_2 b0_2 vss {0.15f*wire*cscale}
Cw_b1_0 b1_0 vss {0.15f*wire*cscale}
Cw_b1_1 b1_1 vss {0.15f*wire*cscale}
Cw_b1_2 b1_2 vss {0.15f*wire*cscale}
Cw_b2_0 b2_0 vss {0.15f*wire*cscale}
Cw_b2_1 b2_1 vss {0.15f*wire*cscale}
Cw_b2_2 b2_2 vss {0.15f*wire*cscale}
Cw_b3_0 b3_0 vss {0.15f*wire*cscale}
Cw_b3_1 b3_1 vss {0.15f*wire*cscale}
Cw_b3_2 b3_2 vss {0.15f*wire*cscale}
Cw_d0_0 d0_0 vss {0.15f*wire*cscale}
Cw_d0_1 d0_1 vss {0.15f*wire*cscale}
Cw_d0_2 d0_2 vss {0.15f*wire*cscale}
Cw_d1_0 d1_0 vss {0.15f*wire*cscale}
Cw_d1_1 d1_1 vss {0.15f*wire*cscale}
Cw_d1_2 d1_2 vss {0.15f*wire*cscale}
Cw_d2_0 d2_0 vss {0.15f*wire*cscale}
Cw_d2_1 d2_1 vss {0.15f*wire*cscale}
Cw_d2_2 d2_2 vss {0.15f*wire*cscale}
Cw_d3_0 d3_0 vss {0.15f*wire*cscale}
Cw_d3_1 d3_1 vss {0.15f*wire*cscale}
Cw_d3_2 d3_2 vss {0.15f*wire*cscale}

.ends retimer
