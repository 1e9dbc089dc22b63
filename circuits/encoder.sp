* ==============================================================================
* encoder.sp    thermometer to 3-bit count of ones
* ==============================================================================

* ------------------------------------------------------------------------------
* mirror full adder, inverted outputs
* ------------------------------------------------------------------------------
.subckt encoder_fa a b c cob sb vdd vss

* carry
Ncn1  cn1  a    vss  vss nmos_slvt  l=20n nfin=4   $ carry feeds its own sum and the next rank
Ncn2  cn1  b    vss  vss nmos_slvt  l=20n nfin=4
Ncn3  cob  c    cn1  vss nmos_slvt  l=20n nfin=4
Ncn4  cob  a    cn2  vss nmos_slvt  l=20n nfin=4
Ncn5  cn2  b    vss  vss nmos_slvt  l=20n nfin=4
Ncp1  cp1  a    vdd  vdd pmos_slvt  l=20n nfin=5
Ncp2  cp1  b    vdd  vdd pmos_slvt  l=20n nfin=5
Ncp3  cob  c    cp1  vdd pmos_slvt  l=20n nfin=5
Ncp4  cob  a    cp2  vdd pmos_slvt  l=20n nfin=5
Ncp5  cp2  b    vdd  vdd pmos_slvt  l=20n nfin=5

* sum
* The three-high p stack lifts the sum when the last input falls, and a falling
* comparator output is the late edge (its latch pulls it down one gate after the
* other side rises), so that stack is twice the width of the rest.
Nsn1  sn1  a    vss  vss nmos_slvt  l=20n nfin=4   $ sum drives one adder input or inverter
Nsn2  sn1  b    vss  vss nmos_slvt  l=20n nfin=4
Nsn3  sn1  c    vss  vss nmos_slvt  l=20n nfin=4
Nsn4  sb   cob  sn1  vss nmos_slvt  l=20n nfin=4
Nsn5  sb   c    sn2  vss nmos_slvt  l=20n nfin=4
Nsn6  sn2  b    sn3  vss nmos_slvt  l=20n nfin=4
Nsn7  sn3  a    vss  vss nmos_slvt  l=20n nfin=4
Nsp1  sp1  a    vdd  vdd pmos_slvt  l=20n nfin=4
Nsp2  sp1  b    vdd  vdd pmos_slvt  l=20n nfin=4
Nsp3  sp1  c    vdd  vdd pmos_slvt  l=20n nfin=4
Nsp4  sb   cob  sp1  vdd pmos_slvt  l=20n nfin=4
Nsp5  sb   c    sp2  vdd pmos_slvt  l=20n nfin=8
Nsp6  sp2  b    sp3  vdd pmos_slvt  l=20n nfin=8
Nsp7  sp3  a    vdd  vdd pmos_slvt  l=20n nfin=8

* wire loads
Cw_cn1 cn1 vss {0.15f*wire*cscale}
Cw_cn2 cn2 vss {0.15f*wire*cscale}
Cw_cp1 cp1 vss {0.15f*wire*cscale}
Cw_cp2 cp2 vss {0.15f*wire*cscale}
Cw_sn1 sn1 vss {0.15f*wire*cscale}
Cw_sn2 sn2 vss {0.15f*wire*cscale}
Cw_sn3 sn3 vss {0.15f*wire*cscale}
Cw_sp1 sp1 vss {0.15f*wire*cscale}
Cw_sp2 sp2 vss {0.15f*wire*cscale}
Cw_sp3 sp3 vss {0.15f*wire*cscale}

.ends encoder_fa

* ------------------------------------------------------------------------------
* encoder
* ------------------------------------------------------------------------------
.subckt encoder t_1 t_2 t_3 t_4 t_5 t_6 t_7 code_0 code_1 code_2 vdd vss

* The count is the parity s3 plus twice (c1 + c2 + c3). Parity and majority of c1
* and c2 are ready early, so the late carry c3 only steers a pass-gate mux, which
* saves two gate delays against a fourth adder. t_4 enters the first rank, so the
* 3 to 4 step that the slice timing bench times is the longest path.

* first rank, inverted sums and carries
Xfa1  t_1  t_2  t_3  c1b  s1b  vdd vss encoder_fa
Xfa2  t_4  t_5  t_6  c2b  s2b  vdd vss encoder_fa

* t_7 to inverted polarity
Nt7p  t7b  t_7  vdd  vdd pmos_slvt l=20n nfin=1   $ early input, off the long path
Nt7n  t7b  t_7  vss  vss nmos_slvt l=20n nfin=1

* inverted inputs give true c3 and code_0
Xfa3  s1b  t7b  s2b  c3   s3     vdd vss encoder_fa
Nc3p  c3b  c3   vdd  vdd pmos_slvt l=20n nfin=5   $ four mux gates
Nc3n  c3b  c3   vss  vss nmos_slvt l=20n nfin=5

* first-rank carries, true polarity
Nc1p  c1   c1b  vdd  vdd pmos_slvt l=20n nfin=2   $ early, ready before c3
Nc1n  c1   c1b  vss  vss nmos_slvt l=20n nfin=2
Nc2p  c2   c2b  vdd  vdd pmos_slvt l=20n nfin=2
Nc2n  c2   c2b  vss  vss nmos_slvt l=20n nfin=2

* xor and xnor of c1, c2
Nxp1  xp1  c1   vdd  vdd pmos_slvt l=20n nfin=2
Nxp2  xp1  c2   vdd  vdd pmos_slvt l=20n nfin=2
Nxp3  x12  c1b  xp1  vdd pmos_slvt l=20n nfin=2
Nxp4  x12  c2b  xp1  vdd pmos_slvt l=20n nfin=2
Nxn1  x12  c1   xn1  vss nmos_slvt l=20n nfin=2
Nxn2  xn1  c2   vss  vss nmos_slvt l=20n nfin=2
Nxn3  x12  c1b  xn2  vss nmos_slvt l=20n nfin=2
Nxn4  xn2  c2b  vss  vss nmos_slvt l=20n nfin=2
Nyp1  yp1  c1   vdd  vdd pmos_slvt l=20n nfin=2
Nyp2  yp1  c2b  vdd  vdd pmos_slvt l=20n nfin=2
Nyp3  e12  c1b  yp1  vdd pmos_slvt l=20n nfin=2
Nyp4  e12  c2   yp1  vdd pmos_slvt l=20n nfin=2
Nyn1  e12  c1   yn1  vss nmos_slvt l=20n nfin=2
Nyn2  yn1  c2b  vss  vss nmos_slvt l=20n nfin=2
Nyn3  e12  c1b  yn2  vss nmos_slvt l=20n nfin=2
Nyn4  yn2  c2   vss  vss nmos_slvt l=20n nfin=2

* or and and of c1, c2
Nop1  o12  c1b  vdd  vdd pmos_slvt l=20n nfin=2
Nop2  o12  c2b  vdd  vdd pmos_slvt l=20n nfin=2
Non1  o12  c1b  on1  vss nmos_slvt l=20n nfin=2
Non2  on1  c2b  vss  vss nmos_slvt l=20n nfin=2
Nap1  a12  c1b  ap1  vdd pmos_slvt l=20n nfin=2
Nap2  ap1  c2b  vdd  vdd pmos_slvt l=20n nfin=2
Nan1  a12  c1b  vss  vss nmos_slvt l=20n nfin=2
Nan2  a12  c2b  vss  vss nmos_slvt l=20n nfin=2

* c3 selects parity and majority
Nm1n  m1     c3b  x12  vss nmos_slvt l=20n nfin=2   $ one output stage
Nm1p  m1     c3   x12  vdd pmos_slvt l=20n nfin=2
Nm2n  m1     c3   e12  vss nmos_slvt l=20n nfin=2
Nm2p  m1     c3b  e12  vdd pmos_slvt l=20n nfin=2
Nm3n  m2     c3b  a12  vss nmos_slvt l=20n nfin=2
Nm3p  m2     c3   a12  vdd pmos_slvt l=20n nfin=2
Nm4n  m2     c3   o12  vss nmos_slvt l=20n nfin=2
Nm4p  m2     c3b  o12  vdd pmos_slvt l=20n nfin=2

* output stages
* The route is 8 fF (16 fF with doubled wire loads) and the first-rank pin about
* 0.3 fF, so each code leaves through a 7-fin inverter at fanout 4 and a 30/24-fin
* inverter. The p side is wider because at ss_hot it is the weaker one.
Nb0ap b0     s3   vdd  vdd pmos_slvt l=20n nfin=7
Nb0an b0     s3   vss  vss nmos_slvt l=20n nfin=7
Nb0bp code_0 b0   vdd  vdd pmos_slvt l=20n nfin=30
Nb0bn code_0 b0   vss  vss nmos_slvt l=20n nfin=24
Nb1ap b1     m1   vdd  vdd pmos_slvt l=20n nfin=7
Nb1an b1     m1   vss  vss nmos_slvt l=20n nfin=7
Nb1bp code_1 b1   vdd  vdd pmos_slvt l=20n nfin=30
Nb1bn code_1 b1   vss  vss nmos_slvt l=20n nfin=24
Nb2ap b2     m2   vdd  vdd pmos_slvt l=20n nfin=7
Nb2an b2     m2   vss  vss nmos_slvt l=20n nfin=7
Nb2bp code_2 b2   vdd  vdd pmos_slvt l=20n nfin=30
Nb2bn code_2 b2   vss  vss nmos_slvt l=20n nfin=24

* wire loads
Cw_c1b  c1b  vss {0.15f*wire*cscale}
Cw_s1b  s1b  vss {0.15f*wire*cscale}
Cw_c2b  c2b  vss {0.15f*wire*cscale}
Cw_s2b  s2b  vss {0.15f*wire*cscale}
Cw_t7b  t7b  vss {0.15f*wire*cscale}
Cw_c3   c3   vss {0.15f*wire*cscale}
Cw_c3b  c3b  vss {0.15f*wire*cscale}
Cw_c1   c1   vss {0.15f*wire*cscale}
Cw_c2   c2   vss {0.15f*wire*cscale}
Cw_xp1  xp1  vss {0.15f*wire*cscale}
Cw_xn1  xn1  vss {0.15f*wire*cscale}
Cw_xn2  xn2  vss {0.15f*wire*cscale}
Cw_x12  x12  vss {0.15f*wire*cscale}
Cw_yp1  yp1  vss {0.15f*wire*cscale}
Cw_yn1  yn1  vss {0.15f*wire*cscale}
Cw_yn2  yn2  vss {0.15f*wire*cscale}
Cw_e12  e12  vss {0.15f*wire*cscale}
Cw_on1  on1  vss {0.15f*wire*cscale}
Cw_o12  o12  vss {0.15f*wire*cscale}
Cw_ap1  ap1  vss {0.15f*wire*cscale}
Cw_a12  a12  vss {0.15f*wire*cscale}
Cw_s3   s3   vss {0.15f*wire*cscale}
Cw_m1   m1   vss {0.15f*wire*cscale}
Cw_m2   m2   vss {0.15f*wire*cscale}
Cw_b0   b0   vss {0.15f*wire*cscale}
Cw_b1   b1   vss {0.15f*wire*cscale}
Cw_b2   b2   vss {0.15f*wire*cscale}

.ends encoder
