* ==============================================================================
* track_hold.sp    differential NMOS track-and-hold with calibration input
* ==============================================================================

.subckt track_hold inp inn clk cal_en calp caln outp outn vdd vss

* mode select
Ncin    cal_enb cal_en  vss  vss nmos_lvt  l=20n nfin=1
Ncip    cal_enb cal_en  vdd  vdd pmos_lvt  l=20n nfin=1

* track gate, nor(clk, cal_en)
Ntgn1   gt      clk     vss  vss nmos_slvt l=20n nfin=10   $ switch off 3 ps after clk rises
Ntgn2   gt      cal_en  vss  vss nmos_lvt  l=20n nfin=1
Ntgp1   pt      cal_en  vdd  vdd pmos_slvt l=20n nfin=12
Ntgp2   gt      clk     pt   vdd pmos_slvt l=20n nfin=12   $ switch on 10 to 16 ps after clk falls

* calibration gate, nor(clk, not cal_en)
Ncgn1   gc      clk     vss  vss nmos_slvt l=20n nfin=10   $ same gate as the track path
Ncgn2   gc      cal_enb vss  vss nmos_lvt  l=20n nfin=1
Ncgp1   pc      cal_enb vdd  vdd pmos_slvt l=20n nfin=12
Ncgp2   gc      clk     pc   vdd pmos_slvt l=20n nfin=12

* track switches
Nswp    inp     gt      outp vss nmos_slvt l=20n nfin=28   $ tau 11 ps at ss_hot with seven comparators
Nswn    inn     gt      outn vss nmos_slvt l=20n nfin=28

* calibration switches
* They copy the track switches so that a calibrated slice sees the same
* pedestal in mission mode, since the comparator threshold follows it.
Ncsp    calp    gc      outp vss nmos_slvt l=20n nfin=28
Ncsn    caln    gc      outn vss nmos_slvt l=20n nfin=28

* charge injection dummies
Ndmp    outp    clk     outp vss nmos_slvt l=20n nfin=14   $ half of a switch
Ndmn    outn    clk     outn vss nmos_slvt l=20n nfin=14

* hold capacitors
Chp     outp    vss     {12f*cscale}                       $ 0.83 mV rms kT/C differential at tt
Chn     outn    vss     {12f*cscale}

* wire loads
Cw_cal_enb  cal_enb vss {0.15f*wire*cscale}
Cw_gt       gt      vss {0.15f*wire*cscale}
Cw_pt       pt      vss {0.15f*wire*cscale}
Cw_gc       gc      vss {0.15f*wire*cscale}
Cw_pc       pc      vss {0.15f*wire*cscale}

.ends track_hold
