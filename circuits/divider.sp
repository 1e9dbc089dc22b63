* ==============================================================================
* divider.sp    toggle flip-flops, 4 GHz to 2 GHz and 1 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* static master-slave flip-flop, rising edge of ck
* ------------------------------------------------------------------------------
.subckt divider_dff d ck ckb q vdd vss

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

.ends divider_dff

* ------------------------------------------------------------------------------
* divider
* ------------------------------------------------------------------------------
.subckt divider clk4 clk2 clk1 vdd vss

* clk4 buffer, small load on the phase
Nc4ap   ck4b   clk4   vdd    vdd pmos_lvt  l=20n nfin=2   $ two flops
Nc4an   ck4b   clk4   vss    vss nmos_lvt  l=20n nfin=2
Nc4bp   ck4    ck4b   vdd    vdd pmos_lvt  l=20n nfin=2
Nc4bn   ck4    ck4b   vss    vss nmos_lvt  l=20n nfin=2

* two-bit counter on the rising edge of clk4
Xt2  q2b  ck4  ck4b q2   vdd vss divider_dff
Xt1  d1   ck4  ck4b q1   vdd vss divider_dff

* second bit toggles while the first is high, so clk1 moves as clk2 falls
* and both leave the same clk4 edge
Nx1n    d1     q2b    q1     vss nmos_lvt  l=20n nfin=1
Nx1p    d1     q2     q1     vdd pmos_lvt  l=20n nfin=1
Nx2n    d1     q2     q1b    vss nmos_lvt  l=20n nfin=1
Nx2p    d1     q2b    q1b    vdd pmos_lvt  l=20n nfin=1

* outputs
No2ap   q2b    q2     vdd    vdd pmos_lvt  l=20n nfin=2   $ toggle feedback and select
No2an   q2b    q2     vss    vss nmos_lvt  l=20n nfin=2
No2bp   clk2   q2b    vdd    vdd pmos_lvt  l=20n nfin=6   $ both word clocks
No2bn   clk2   q2b    vss    vss nmos_lvt  l=20n nfin=6
No1ap   q1b    q1     vdd    vdd pmos_lvt  l=20n nfin=2
No1an   q1b    q1     vss    vss nmos_lvt  l=20n nfin=2
No1bp   clk1   q1b    vdd    vdd pmos_lvt  l=20n nfin=6   $ deserializer pulse and logic
No1bn   clk1   q1b    vss    vss nmos_lvt  l=20n nfin=6

* wire loads
Cw_ck4  ck4  vss {0.15f*wire*cscale}
Cw_ck4b ck4b vss {0.15f*wire*cscale}
Cw_q2   q2   vss {0.15f*wire*cscale}
Cw_q2b  q2b  vss {0.15f*wire*cscale}
Cw_q1   q1   vss {0.15f*wire*cscale}
Cw_q1b  q1b  vss {0.15f*wire*cscale}
Cw_d1   d1   vss {0.15f*wire*cscale}

.ends divider
