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
Ni2p    q      s      vdd    vdd pmos_lvt  l=20n nfin=1   $ two latches and wire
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
Nf1p    q      xb     vdd    vdd pmos_lvt  l=20n nfin=1   $ output and keeper, two latches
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
* word latch, open while p is high
* ------------------------------------------------------------------------------
.subckt retimer_word_latch d p pb q vdd vss

* The keeper is taken from its own inverter and not from the output. An output
* that keeps the latch through 20 um and the deserializer inputs lags the pulse,
* and the keeper then restores the old value once the pulse ends.
Nt1n    x      p      d      vss nmos_lvt  l=20n nfin=1
Nt1p    x      pb     d      vdd pmos_lvt  l=20n nfin=1
Ni1p    xb     x      vdd    vdd pmos_lvt  l=20n nfin=1
Ni1n    xb     x      vss    vss nmos_lvt  l=20n nfin=1
Nf1p    xf     xb     vdd    vdd pmos_lvt  l=20n nfin=1
Nf1n    xf     xb     vss    vss nmos_lvt  l=20n nfin=1
Ng1n    x      pb     xf     vss nmos_lvt  l=20n nfin=1
Ng1p    x      p      xf     vdd pmos_lvt  l=20n nfin=1
Nop     q      xb     vdd    vdd pmos_lvt  l=20n nfin=2   $ 4 fF route and two latch inputs
Non     q      xb     vss    vss nmos_lvt  l=20n nfin=2

* wire loads
Cw_x  x  vss {0.15f*wire*cscale}
Cw_xb xb vss {0.15f*wire*cscale}
Cw_xf xf vss {0.15f*wire*cscale}

.ends retimer_word_latch

* ------------------------------------------------------------------------------
* three-bit word latch
* ------------------------------------------------------------------------------
.subckt retimer_word3 d_0 d_1 d_2 p pb q_0 q_1 q_2 vdd vss
X0 d_0 p pb q_0 vdd vss retimer_word_latch
X1 d_1 p pb q_1 vdd vss retimer_word_latch
X2 d_2 p pb q_2 vdd vss retimer_word_latch
.ends retimer_word3

* ------------------------------------------------------------------------------
* retimer
* ------------------------------------------------------------------------------
.subckt retimer code0_0 code0_1 code0_2 code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0
+ code3_1 code3_2 clk4_0 clk4_1 clk4_2 clk4_3 clk2 word8_0 word8_1 word8_2 word8_3 word8_4 word8_5
+ word8_6 word8_7 word8_8 word8_9 word8_10 word8_11 word8_12 word8_13 word8_14 word8_15 word8_16
+ word8_17 word8_18 word8_19 word8_20 word8_21 word8_22 word8_23 vdd vss

* local clock buffers, equal input load on every phase
Nc1ap   ck1x   clk4_1 vdd    vdd pmos_lvt  l=20n nfin=8   $ same on every phase
Nc1an   ck1x   clk4_1 vss    vss nmos_lvt  l=20n nfin=8
Nc1bp   ck1y   ck1x   vdd    vdd pmos_lvt  l=20n nfin=1
Nc1bn   ck1y   ck1x   vss    vss nmos_lvt  l=20n nfin=1
Nc1cp   ck1b   ck1y   vdd    vdd pmos_lvt  l=20n nfin=2
Nc1cn   ck1b   ck1y   vss    vss nmos_lvt  l=20n nfin=2
Nc1dp   ck1    ck1b   vdd    vdd pmos_lvt  l=20n nfin=2   $ 3 flops
Nc1dn   ck1    ck1b   vss    vss nmos_lvt  l=20n nfin=2
Nc2ap   ck2x   clk4_2 vdd    vdd pmos_lvt  l=20n nfin=8
Nc2an   ck2x   clk4_2 vss    vss nmos_lvt  l=20n nfin=8
Nc2bp   ck2y   ck2x   vdd    vdd pmos_lvt  l=20n nfin=1
Nc2bn   ck2y   ck2x   vss    vss nmos_lvt  l=20n nfin=1
Nc2cp   ck2b   ck2y   vdd    vdd pmos_lvt  l=20n nfin=2
Nc2cn   ck2b   ck2y   vss    vss nmos_lvt  l=20n nfin=2
Nc2dp   ck2    ck2b   vdd    vdd pmos_lvt  l=20n nfin=2   $ 3 flops
Nc2dn   ck2    ck2b   vss    vss nmos_lvt  l=20n nfin=2
Nc3ap   ck3x   clk4_3 vdd    vdd pmos_lvt  l=20n nfin=8
Nc3an   ck3x   clk4_3 vss    vss nmos_lvt  l=20n nfin=8
Nc3bp   ck3y   ck3x   vdd    vdd pmos_lvt  l=20n nfin=1
Nc3bn   ck3y   ck3x   vss    vss nmos_lvt  l=20n nfin=1
Nc3cp   ck3b   ck3y   vdd    vdd pmos_lvt  l=20n nfin=2
Nc3cn   ck3b   ck3y   vss    vss nmos_lvt  l=20n nfin=2
Nc3dp   ck3    ck3b   vdd    vdd pmos_lvt  l=20n nfin=2   $ 3 flops
Nc3dn   ck3    ck3b   vss    vss nmos_lvt  l=20n nfin=2

* Slice 1 samples two stages later than the others, so that the codes that
* its clock launches (a1 and e0) hold longer past the word pulses.
Nc0ap   ck0x   clk4_0 vdd    vdd pmos_lvt  l=20n nfin=8
Nc0an   ck0x   clk4_0 vss    vss nmos_lvt  l=20n nfin=8
Nc0bp   ck0y   ck0x   vdd    vdd pmos_lvt  l=20n nfin=1
Nc0bn   ck0y   ck0x   vss    vss nmos_lvt  l=20n nfin=1
Nc0cp   ck0z   ck0y   vdd    vdd pmos_lvt  l=20n nfin=1
Nc0cn   ck0z   ck0y   vss    vss nmos_lvt  l=20n nfin=1
Nc0dp   ck0w   ck0z   vdd    vdd pmos_lvt  l=20n nfin=1
Nc0dn   ck0w   ck0z   vss    vss nmos_lvt  l=20n nfin=1
Nc0ep   ck0lb  ck0w   vdd    vdd pmos_lvt  l=20n nfin=3
Nc0en   ck0lb  ck0w   vss    vss nmos_lvt  l=20n nfin=3
Nc0fp   ck0l   ck0lb  vdd    vdd pmos_lvt  l=20n nfin=4   $ 3 flops and 3 latches
Nc0fn   ck0l   ck0lb  vss    vss nmos_lvt  l=20n nfin=4

* ------------------------------------------------------------------------------
* Word pulses
* ------------------------------------------------------------------------------

* Both pulses start as clk4_3 rises, so they keep their place in the 4 GHz data
* windows over corners. clk2 only selects the edge, high for the word pulse and
* low for the older-half pulse, and it has settled 60 ps before either edge.

* clk2 select
Ns1p    c2b    clk2   vdd    vdd pmos_lvt  l=20n nfin=2
Ns1n    c2b    clk2   vss    vss nmos_lvt  l=20n nfin=2

* edge and delay line
Npgp    pg     ck3x   vdd    vdd pmos_lvt  l=20n nfin=3   $ two gates and the line
Npgn    pg     ck3x   vss    vss nmos_lvt  l=20n nfin=3
Npd0p   pd0    pg     vdd    vdd pmos_lvt  l=20n nfin=1   $ five stages
Npd0n   pd0    pg     vss    vss nmos_lvt  l=20n nfin=1
Npd1p   pd1    pd0    vdd    vdd pmos_lvt  l=20n nfin=1
Npd1n   pd1    pd0    vss    vss nmos_lvt  l=20n nfin=1
Npd2p   pd2    pd1    vdd    vdd pmos_lvt  l=20n nfin=1
Npd2n   pd2    pd1    vss    vss nmos_lvt  l=20n nfin=1
Npd3p   pd3    pd2    vdd    vdd pmos_lvt  l=20n nfin=1
Npd3n   pd3    pd2    vss    vss nmos_lvt  l=20n nfin=1
Npd4p   pd4    pd3    vdd    vdd pmos_lvt  l=20n nfin=1
Npd4n   pd4    pd3    vss    vss nmos_lvt  l=20n nfin=1

* word pulse, clk2 high
Nwa1    wx     pg     vdd    vdd pmos_lvt  l=20n nfin=2
Nwa2    wx     pd4    vdd    vdd pmos_lvt  l=20n nfin=2
Nwa3    wx     clk2   vdd    vdd pmos_lvt  l=20n nfin=2
Nwa4    wx     pg     ws1    vss nmos_lvt  l=20n nfin=4   $ nand drives the pulse buffer
Nwa5    ws1    pd4    ws2    vss nmos_lvt  l=20n nfin=4
Nwa6    ws2    clk2   vss    vss nmos_lvt  l=20n nfin=4
Nwpp    wp     wx     vdd    vdd pmos_lvt  l=20n nfin=8   $ 24 latches
Nwpn    wp     wx     vss    vss nmos_lvt  l=20n nfin=8
Nwnp    wpb    wp     vdd    vdd pmos_lvt  l=20n nfin=8
Nwnn    wpb    wp     vss    vss nmos_lvt  l=20n nfin=8

* older-half pulse, clk2 low
Noa1    ox     pg     vdd    vdd pmos_lvt  l=20n nfin=2
Noa2    ox     pd4    vdd    vdd pmos_lvt  l=20n nfin=2
Noa3    ox     c2b    vdd    vdd pmos_lvt  l=20n nfin=2
Noa4    ox     pg     os1    vss nmos_lvt  l=20n nfin=4
Noa5    os1    pd4    os2    vss nmos_lvt  l=20n nfin=4
Noa6    os2    c2b    vss    vss nmos_lvt  l=20n nfin=4
Nopp    op     ox     vdd    vdd pmos_lvt  l=20n nfin=4   $ 12 latches
Nopn    op     ox     vss    vss nmos_lvt  l=20n nfin=4
Nonp    opb    op     vdd    vdd pmos_lvt  l=20n nfin=4
Nonn    opb    op     vss    vss nmos_lvt  l=20n nfin=4

* ------------------------------------------------------------------------------
* Registers
* ------------------------------------------------------------------------------

* first rank, slice i on the phase that rises 187.5 ps after it fires
Xa0   code0_0 code0_1 code0_2 ck3   ck3b   a0_0 a0_1 a0_2 vdd vss retimer_reg3
Xa1   code1_0 code1_1 code1_2 ck0l  ck0lb  a1_0 a1_1 a1_2 vdd vss retimer_reg3
Xa2   code2_0 code2_1 code2_2 ck1   ck1b   a2_0 a2_1 a2_2 vdd vss retimer_reg3
Xa3   code3_0 code3_1 code3_2 ck2   ck2b   a3_0 a3_1 a3_2 vdd vss retimer_reg3

* A latch, not a flip-flop, carries slice 0 into the window of the other three.
* It opens as ck0l rises, 60 ps after a0 has settled, and closes as ck0l falls,
* 59 ps before a0 moves again.
Xe0   a0_0 a0_1 a0_2 ck0l  ck0lb  e0_0 e0_1 e0_2 vdd vss retimer_latch3

* Pulsed latches take the codes where they are all valid. They close at least
* 77 ps after a3 has settled and 37 ps before a1 and e0 move. The older half is
* taken 250 ps before the word pulse and held for 500 ps, across the word pulse
* that follows.

* older half
Xo0   e0_0 e0_1 e0_2 op   opb   o0_0 o0_1 o0_2 vdd vss retimer_latch3
Xo1   a1_0 a1_1 a1_2 op   opb   o1_0 o1_1 o1_2 vdd vss retimer_latch3
Xo2   a2_0 a2_1 a2_2 op   opb   o2_0 o2_1 o2_2 vdd vss retimer_latch3
Xo3   a3_0 a3_1 a3_2 op   opb   o3_0 o3_1 o3_2 vdd vss retimer_latch3

* word, oldest code in bits 2:0
Xw0   o0_0 o0_1 o0_2 wp   wpb   word8_0 word8_1 word8_2 vdd vss retimer_word3
Xw1   o1_0 o1_1 o1_2 wp   wpb   word8_3 word8_4 word8_5 vdd vss retimer_word3
Xw2   o2_0 o2_1 o2_2 wp   wpb   word8_6 word8_7 word8_8 vdd vss retimer_word3
Xw3   o3_0 o3_1 o3_2 wp   wpb   word8_9 word8_10 word8_11 vdd vss retimer_word3
Xw4   e0_0 e0_1 e0_2 wp   wpb   word8_12 word8_13 word8_14 vdd vss retimer_word3
Xw5   a1_0 a1_1 a1_2 wp   wpb   word8_15 word8_16 word8_17 vdd vss retimer_word3
Xw6   a2_0 a2_1 a2_2 wp   wpb   word8_18 word8_19 word8_20 vdd vss retimer_word3
Xw7   a3_0 a3_1 a3_2 wp   wpb   word8_21 word8_22 word8_23 vdd vss retimer_word3

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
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
Cw_ck0x  ck0x  vss {0.15f*wire*cscale}
Cw_ck0y  ck0y  vss {0.15f*wire*cscale}
Cw_ck0z  ck0z  vss {0.15f*wire*cscale}
Cw_ck0w  ck0w  vss {0.15f*wire*cscale}
Cw_ck0lb ck0lb vss {0.15f*wire*cscale}
Cw_ck0l  ck0l  vss {0.15f*wire*cscale}
Cw_c2b   c2b   vss {0.15f*wire*cscale}
Cw_pg    pg    vss {0.15f*wire*cscale}
Cw_pd0   pd0   vss {0.15f*wire*cscale}
Cw_pd1   pd1   vss {0.15f*wire*cscale}
Cw_pd2   pd2   vss {0.15f*wire*cscale}
Cw_pd3   pd3   vss {0.15f*wire*cscale}
Cw_pd4   pd4   vss {0.15f*wire*cscale}
Cw_wx    wx    vss {0.15f*wire*cscale}
Cw_ws1   ws1   vss {0.15f*wire*cscale}
Cw_ws2   ws2   vss {0.15f*wire*cscale}
Cw_wp    wp    vss {0.15f*wire*cscale}
Cw_wpb   wpb   vss {0.15f*wire*cscale}
Cw_ox    ox    vss {0.15f*wire*cscale}
Cw_os1   os1   vss {0.15f*wire*cscale}
Cw_os2   os2   vss {0.15f*wire*cscale}
Cw_op    op    vss {0.15f*wire*cscale}
Cw_opb   opb   vss {0.15f*wire*cscale}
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
Cw_e0_0  e0_0  vss {0.15f*wire*cscale}
Cw_e0_1  e0_1  vss {0.15f*wire*cscale}
Cw_e0_2  e0_2  vss {0.15f*wire*cscale}
Cw_o0_0  o0_0  vss {0.15f*wire*cscale}
Cw_o0_1  o0_1  vss {0.15f*wire*cscale}
Cw_o0_2  o0_2  vss {0.15f*wire*cscale}
Cw_o1_0  o1_0  vss {0.15f*wire*cscale}
Cw_o1_1  o1_1  vss {0.15f*wire*cscale}
Cw_o1_2  o1_2  vss {0.15f*wire*cscale}
Cw_o2_0  o2_0  vss {0.15f*wire*cscale}
Cw_o2_1  o2_1  vss {0.15f*wire*cscale}
Cw_o2_2  o2_2  vss {0.15f*wire*cscale}
Cw_o3_0  o3_0  vss {0.15f*wire*cscale}
Cw_o3_1  o3_1  vss {0.15f*wire*cscale}
Cw_o3_2  o3_2  vss {0.15f*wire*cscale}

.ends retimer
