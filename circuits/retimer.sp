* ==============================================================================
* retimer.sp    four 4 GHz slices to 8-code words at 2 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* static master-slave flip-flop, rising edge of ck
* ------------------------------------------------------------------------------
.subckt retimer_dff d ck ckb q vdd vss

* master
Nt1n    m      ckb    d      vss nmos_lvt  l=20n nfin=1   $ one fin, least clock load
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
Ni2p    q      s      vdd    vdd pmos_lvt  l=20n nfin=1   $ one flop or latch and wire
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
* latch, open while p is high
* ------------------------------------------------------------------------------
.subckt retimer_latch d p pb q vdd vss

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

.ends retimer_latch

* ------------------------------------------------------------------------------
* three-bit latch
* ------------------------------------------------------------------------------
.subckt retimer_latch3 d_0 d_1 d_2 p pb q_0 q_1 q_2 vdd vss
X0 d_0 p pb q_0 vdd vss retimer_latch
X1 d_1 p pb q_1 vdd vss retimer_latch
X2 d_2 p pb q_2 vdd vss retimer_latch
.ends retimer_latch3

* ------------------------------------------------------------------------------
* retimer
* ------------------------------------------------------------------------------
.subckt retimer code0_0 code0_1 code0_2 code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0
+ code3_1 code3_2 clk4_0 clk4_1 clk4_2 clk4_3 clk2 word8_0 word8_1 word8_2 word8_3 word8_4 word8_5
+ word8_6 word8_7 word8_8 word8_9 word8_10 word8_11 word8_12 word8_13 word8_14 word8_15 word8_16
+ word8_17 word8_18 word8_19 word8_20 word8_21 word8_22 word8_23 vdd vss

* local clock buffers, equal input load on every phase

* Phases 1 to 3 take two more inverters, so that their first rank samples the
* codes as late as the tap of slice 1 on clk4_0 and leaves the encoder time.
Nc1ap   ck1x   clk4_1 vdd    vdd pmos_lvt  l=20n nfin=8   $ same on every phase
Nc1an   ck1x   clk4_1 vss    vss nmos_lvt  l=20n nfin=8
Nc1bp   ck1y   ck1x   vdd    vdd pmos_lvt  l=20n nfin=2
Nc1bn   ck1y   ck1x   vss    vss nmos_lvt  l=20n nfin=2
Nc1cp   ck1b   ck1y   vdd    vdd pmos_lvt  l=20n nfin=3
Nc1cn   ck1b   ck1y   vss    vss nmos_lvt  l=20n nfin=3
Nc1dp   ck1    ck1b   vdd    vdd pmos_lvt  l=20n nfin=3   $ 6 flops
Nc1dn   ck1    ck1b   vss    vss nmos_lvt  l=20n nfin=3
Nc2ap   ck2x   clk4_2 vdd    vdd pmos_lvt  l=20n nfin=8
Nc2an   ck2x   clk4_2 vss    vss nmos_lvt  l=20n nfin=8
Nc2bp   ck2y   ck2x   vdd    vdd pmos_lvt  l=20n nfin=2
Nc2bn   ck2y   ck2x   vss    vss nmos_lvt  l=20n nfin=2
Nc2cp   ck2b   ck2y   vdd    vdd pmos_lvt  l=20n nfin=2
Nc2cn   ck2b   ck2y   vss    vss nmos_lvt  l=20n nfin=2
Nc2dp   ck2    ck2b   vdd    vdd pmos_lvt  l=20n nfin=2   $ 3 flops
Nc2dn   ck2    ck2b   vss    vss nmos_lvt  l=20n nfin=2
Nc3ap   ck3x   clk4_3 vdd    vdd pmos_lvt  l=20n nfin=8
Nc3an   ck3x   clk4_3 vss    vss nmos_lvt  l=20n nfin=8
Nc3bp   ck3y   ck3x   vdd    vdd pmos_lvt  l=20n nfin=2
Nc3bn   ck3y   ck3x   vss    vss nmos_lvt  l=20n nfin=2
Nc3cp   ck3b   ck3y   vdd    vdd pmos_lvt  l=20n nfin=2
Nc3cn   ck3b   ck3y   vss    vss nmos_lvt  l=20n nfin=2
Nc3dp   ck3    ck3b   vdd    vdd pmos_lvt  l=20n nfin=2   $ 3 flops
Nc3dn   ck3    ck3b   vss    vss nmos_lvt  l=20n nfin=2

* Three taps on clk4_0, each two inverters later, so that every shift
* between registers on this phase launches late and captures early.
Nc0ap   ck0eb  clk4_0 vdd    vdd pmos_lvt  l=20n nfin=8
Nc0an   ck0eb  clk4_0 vss    vss nmos_lvt  l=20n nfin=8
Nc0bp   ck0e   ck0eb  vdd    vdd pmos_lvt  l=20n nfin=6   $ previous-group bank, 12 flops
Nc0bn   ck0e   ck0eb  vss    vss nmos_lvt  l=20n nfin=6
Nc0cp   ck0mb  ck0e   vdd    vdd pmos_lvt  l=20n nfin=6
Nc0cn   ck0mb  ck0e   vss    vss nmos_lvt  l=20n nfin=6
Nc0dp   ck0m   ck0mb  vdd    vdd pmos_lvt  l=20n nfin=6   $ group bank, 12 flops
Nc0dn   ck0m   ck0mb  vss    vss nmos_lvt  l=20n nfin=6
Nc0ep   ck0lb  ck0m   vdd    vdd pmos_lvt  l=20n nfin=2
Nc0en   ck0lb  ck0m   vss    vss nmos_lvt  l=20n nfin=2
Nc0fp   ck0l   ck0lb  vdd    vdd pmos_lvt  l=20n nfin=2   $ slice 1 first rank, 3 flops
Nc0fn   ck0l   ck0lb  vss    vss nmos_lvt  l=20n nfin=2

* pulse generator on clk2
Nwg1p   wg1    clk2   vdd    vdd pmos_lvt  l=20n nfin=2
Nwg1n   wg1    clk2   vss    vss nmos_lvt  l=20n nfin=2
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
Nwpp    wp     wx     vdd    vdd pmos_lvt  l=20n nfin=8   $ 24 latches
Nwpn    wp     wx     vss    vss nmos_lvt  l=20n nfin=8
Nwnp    wpb    wp     vdd    vdd pmos_lvt  l=20n nfin=8
Nwnn    wpb    wp     vss    vss nmos_lvt  l=20n nfin=8

* first rank, slice i on the phase that rises 187.5 ps after it fires
Xa0   code0_0 code0_1 code0_2 ck3   ck3b   a0_0 a0_1 a0_2 vdd vss retimer_reg3
Xa1   code1_0 code1_1 code1_2 ck0l  ck0lb  a1_0 a1_1 a1_2 vdd vss retimer_reg3
Xa2   code2_0 code2_1 code2_2 ck1   ck1b   a2_0 a2_1 a2_2 vdd vss retimer_reg3
Xa3   code3_0 code3_1 code3_2 ck2   ck2b   a3_0 a3_1 a3_2 vdd vss retimer_reg3

* slice 0 waits on clk4_1 to keep a long path into clk4_0
Xp0   a0_0 a0_1 a0_2 ck1   ck1b   p0_0 p0_1 p0_2 vdd vss retimer_reg3

* group of four consecutive codes on clk4_0
Xb0   p0_0 p0_1 p0_2 ck0m  ck0mb  b0_0 b0_1 b0_2 vdd vss retimer_reg3
Xb1   a1_0 a1_1 a1_2 ck0m  ck0mb  b1_0 b1_1 b1_2 vdd vss retimer_reg3
Xb2   a2_0 a2_1 a2_2 ck0m  ck0mb  b2_0 b2_1 b2_2 vdd vss retimer_reg3
Xb3   a3_0 a3_1 a3_2 ck0m  ck0mb  b3_0 b3_1 b3_2 vdd vss retimer_reg3

* previous group
Xd0   b0_0 b0_1 b0_2 ck0e  ck0eb  d0_0 d0_1 d0_2 vdd vss retimer_reg3
Xd1   b1_0 b1_1 b1_2 ck0e  ck0eb  d1_0 d1_1 d1_2 vdd vss retimer_reg3
Xd2   b2_0 b2_1 b2_2 ck0e  ck0eb  d2_0 d2_1 d2_2 vdd vss retimer_reg3
Xd3   b3_0 b3_1 b3_2 ck0e  ck0eb  d3_0 d3_1 d3_2 vdd vss retimer_reg3

* Pulsed latches take half the devices of flip-flops here. Their inputs hold
* still for more than 70 ps on either side of the pulse at every corner.

* word latches, oldest code in bits 2:0
Xw0   d0_0 d0_1 d0_2 wp   wpb   word8_0 word8_1 word8_2 vdd vss retimer_latch3
Xw1   d1_0 d1_1 d1_2 wp   wpb   word8_3 word8_4 word8_5 vdd vss retimer_latch3
Xw2   d2_0 d2_1 d2_2 wp   wpb   word8_6 word8_7 word8_8 vdd vss retimer_latch3
Xw3   d3_0 d3_1 d3_2 wp   wpb   word8_9 word8_10 word8_11 vdd vss retimer_latch3
Xw4   b0_0 b0_1 b0_2 wp   wpb   word8_12 word8_13 word8_14 vdd vss retimer_latch3
Xw5   b1_0 b1_1 b1_2 wp   wpb   word8_15 word8_16 word8_17 vdd vss retimer_latch3
Xw6   b2_0 b2_1 b2_2 wp   wpb   word8_18 word8_19 word8_20 vdd vss retimer_latch3
Xw7   b3_0 b3_1 b3_2 wp   wpb   word8_21 word8_22 word8_23 vdd vss retimer_latch3

* wire loads
Cw_ck1x  ck1x  vss {0.15f*wire*cscale}
Cw_ck1y  ck1y  vss {0.15f*wire*cscale}
Cw_ck1b  ck1b  vss {0.15f*wire*cscale}
Cw_ck1   ck1   vss {0.15f*wire*cscale}
Cw_ck2x  ck2x  vss {0.15f*wire*cscale}
Cw_ck2y  ck2y  vss {0.15f*wire*cscale}
Cw_ck2b  ck2b  vss {0.15f*wire*cscale}
Cw_ck2   ck2   vss {0.15f*wire*cscale}
Cw_ck3x  ck3x  vss {0.15f*wire*cscale}
Cw_ck3y  ck3y  vss {0.15f*wire*cscale}
Cw_ck3b  ck3b  vss {0.15f*wire*cscale}
Cw_ck3   ck3   vss {0.15f*wire*cscale}
Cw_ck0e  ck0e  vss {0.15f*wire*cscale}
Cw_ck0eb ck0eb vss {0.15f*wire*cscale}
Cw_ck0m  ck0m  vss {0.15f*wire*cscale}
Cw_ck0mb ck0mb vss {0.15f*wire*cscale}
Cw_ck0l  ck0l  vss {0.15f*wire*cscale}
Cw_ck0lb ck0lb vss {0.15f*wire*cscale}
Cw_wg1   wg1   vss {0.15f*wire*cscale}
Cw_wg2   wg2   vss {0.15f*wire*cscale}
Cw_wd0   wd0   vss {0.15f*wire*cscale}
Cw_wd1   wd1   vss {0.15f*wire*cscale}
Cw_wd2   wd2   vss {0.15f*wire*cscale}
Cw_wd3   wd3   vss {0.15f*wire*cscale}
Cw_wd4   wd4   vss {0.15f*wire*cscale}
Cw_wd5   wd5   vss {0.15f*wire*cscale}
Cw_wd6   wd6   vss {0.15f*wire*cscale}
Cw_wx    wx    vss {0.15f*wire*cscale}
Cw_ws    ws    vss {0.15f*wire*cscale}
Cw_wp    wp    vss {0.15f*wire*cscale}
Cw_wpb   wpb   vss {0.15f*wire*cscale}
Cw_a0_0  a0_0  vss {0.15f*wire*cscale}
Cw_a0_1  a0_1  vss {0.15f*wire*cscale}
Cw_a0_2  a0_2  vss {0.15f*wire*cscale}
Cw_a1_0  a1_0  vss {0.15f*wire*cscale}
Cw_a1_1  a1_1  vss {0.15f*wire*cscale}
Cw_a1_2  a1_2  vss {0.15f*wire*cscale}
Cw_a2_0  a2_0  vss {0.15f*wire*cscale}
Cw_a2_1  a2_1  vss {0.15f*wire*cscale}
Cw_a2_2  a2_2  vss {0.15f*wire*cscale}
Cw_a3_0  a3_0  vss {0.15f*wire*cscale}
Cw_a3_1  a3_1  vss {0.15f*wire*cscale}
Cw_a3_2  a3_2  vss {0.15f*wire*cscale}
Cw_p0_0  p0_0  vss {0.15f*wire*cscale}
Cw_p0_1  p0_1  vss {0.15f*wire*cscale}
Cw_p0_2  p0_2  vss {0.15f*wire*cscale}
Cw_b0_0  b0_0  vss {0.15f*wire*cscale}
Cw_b0_1  b0_1  vss {0.15f*wire*cscale}
Cw_b0_2  b0_2  vss {0.15f*wire*cscale}
Cw_b1_0  b1_0  vss {0.15f*wire*cscale}
Cw_b1_1  b1_1  vss {0.15f*wire*cscale}
Cw_b1_2  b1_2  vss {0.15f*wire*cscale}
Cw_b2_0  b2_0  vss {0.15f*wire*cscale}
Cw_b2_1  b2_1  vss {0.15f*wire*cscale}
Cw_b2_2  b2_2  vss {0.15f*wire*cscale}
Cw_b3_0  b3_0  vss {0.15f*wire*cscale}
Cw_b3_1  b3_1  vss {0.15f*wire*cscale}
Cw_b3_2  b3_2  vss {0.15f*wire*cscale}
Cw_d0_0  d0_0  vss {0.15f*wire*cscale}
Cw_d0_1  d0_1  vss {0.15f*wire*cscale}
Cw_d0_2  d0_2  vss {0.15f*wire*cscale}
Cw_d1_0  d1_0  vss {0.15f*wire*cscale}
Cw_d1_1  d1_1  vss {0.15f*wire*cscale}
Cw_d1_2  d1_2  vss {0.15f*wire*cscale}
Cw_d2_0  d2_0  vss {0.15f*wire*cscale}
Cw_d2_1  d2_1  vss {0.15f*wire*cscale}
Cw_d2_2  d2_2  vss {0.15f*wire*cscale}
Cw_d3_0  d3_0  vss {0.15f*wire*cscale}
Cw_d3_1  d3_1  vss {0.15f*wire*cscale}
Cw_d3_2  d3_2  vss {0.15f*wire*cscale}

.ends retimer
