* ==============================================================================
* divider.sp   toggle flip-flops, 4 GHz to 2 GHz and 1 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* static master-slave flip-flop, rising edge of ck
* ------------------------------------------------------------------------------
.subckt divider_dff d ck ckb q vdd vss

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

.ends divider_dff

* ------------------------------------------------------------------------------
* divider
* ------------------------------------------------------------------------------
.subckt divider clk4 clk2 clk1 vdd vss

* clk4 buffer
Nc4ap   ck4b   clk4   vdd    vdd pmos_lvt  l=20n nfin=2
Nc4an   ck4b   clk4   vss    vss nmos_lvt  l=20n nfin=2
Nc4bp   ck4    ck4b   vdd    vdd pmos_lvt  l=20n nfin=2
Nc4bn   ck4    ck4b   vss    vss nmos_lvt  l=20n nfin=2

* divide by two on the rising edge of clk4
Xt2  q2b  ck4  ck4b q2   vdd vss divider_dff
No2ap   q2b    q2     vdd    vdd pmos_lvt  l=20n nfin=2   $ toggle feedback and output
No2an   q2b    q2     vss    vss nmos_lvt  l=20n nfin=2
No2bp   clk2   q2b    vdd    vdd pmos_lvt  l=20n nfin=6   $ drives both word banks
No2bn   clk2   q2b    vss    vss nmos_lvt  l=20n nfin=6

* divide by two on the falling edge of clk2, so clk1 edges sit mid-period of clk2
Xt1  q1b  q2b  clk2 q1   vdd vss divider_dff
No1ap   q1b    q1     vdd    vdd pmos_lvt  l=20n nfin=2
No1an   q1b    q1     vss    vss nmos_lvt  l=20n nfin=2
No1bp   clk1   q1b    vdd    vdd pmos_lvt  l=20n nfin=6
No1bn   clk1   q1b    vss    vss nmos_lvt  l=20n nfin=6

* wire loads
Cw_ck4  ck4  vss {0.15f*wire*cscale}
Cw_ck4b ck4b vss {0.15f*wire*cscale}
Cw_q2   q2   vss {0.15f*wire*cscale}
Cw_q2b  q2b  vss {0.15f*wire*cscale}
Cw_q1   q1   vss {0.15f*wire*cscale}
Cw_q1b  q1b  vss {0.15f*wire*cscale}

.ends divider
