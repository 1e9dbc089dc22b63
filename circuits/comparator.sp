* ==============================================================================
* comparator.sp    StrongARM comparator with SR latch and trim
* ==============================================================================

.subckt comparator inp inn refp refn clk trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 q qb vdd vss dvt_sig=0 dvt_ref=0

* tail
Ntail  tail clk  vss  vss nmos_lvt  l=20n nfin=16

* input pairs
Nsigp  dl   inp  tail vss nmos_slvt l=20n nfin=16 delvtrand={dvt_sig}
Nsign  dr   inn  tail vss nmos_slvt l=20n nfin=16
Nrefn  dl   refn tail vss nmos_slvt l=20n nfin=16 delvtrand={dvt_ref}
Nrefp  dr   refp tail vss nmos_slvt l=20n nfin=16

* regenerative pair
Nxl    ol   or   dl   vss nmos_lvt  l=20n nfin=4
Nxr    or   ol   dr   vss nmos_lvt  l=20n nfin=4
Nxpl   ol   or   vdd  vdd pmos_lvt  l=20n nfin=4
Nxpr   or   ol   vdd  vdd pmos_lvt  l=20n nfin=4

* precharge
Nprol  ol   clk  vdd  vdd pmos_lvt  l=20n nfin=2
Npror  or   clk  vdd  vdd pmos_lvt  l=20n nfin=2
Nprdl  dl   clk  vdd  vdd pmos_lvt  l=20n nfin=2
Nprdr  dr   clk  vdd  vdd pmos_lvt  l=20n nfin=2

* sr latch
Nsq1   q    ol   vdd  vdd pmos_slvt l=20n nfin=4
Nsq2   q    qb   vdd  vdd pmos_slvt l=20n nfin=4
Nsq3   q    qb   sq   vss nmos_slvt l=20n nfin=4
Nsq4   sq   ol   vss  vss nmos_slvt l=20n nfin=4
Nsb1   qb   or   vdd  vdd pmos_slvt l=20n nfin=4
Nsb2   qb   q    vdd  vdd pmos_slvt l=20n nfin=4
Nsb3   qb   q    sb   vss nmos_slvt l=20n nfin=4
Nsb4   sb   or   vss  vss nmos_slvt l=20n nfin=4

* offset trim
Nsgn   signb trim_5 vss  vss nmos_lvt  l=20n nfin=1
Nsgp   signb trim_5 vdd  vdd pmos_lvt  l=20n nfin=1
Nel0a  el0  trim_0 vdd  vdd pmos_lvt  l=20n nfin=1
Nel0b  el0  trim_5 vdd  vdd pmos_lvt  l=20n nfin=1
Nel0c  el0  trim_0 nl0  vss nmos_lvt  l=20n nfin=1
Nel0d  nl0  trim_5 vss  vss nmos_lvt  l=20n nfin=1
Ner0a  er0  trim_0 vdd  vdd pmos_lvt  l=20n nfin=1
Ner0b  er0  signb  vdd  vdd pmos_lvt  l=20n nfin=1
Ner0c  er0  trim_0 nr0  vss nmos_lvt  l=20n nfin=1
Ner0d  nr0  signb  vss  vss nmos_lvt  l=20n nfin=1
Ncl0   cl0  el0  dl   vdd pmos_slvt l=20n nfin=1
Ncl0r  cl0  el0  vss  vss nmos_lvt  l=20n nfin=1
Ccl0   cl0  vss {15a*cscale}
Nsl0   sl0  er0  dl   vdd pmos_slvt l=20n nfin=1
Nsl0r  sl0  er0  vss  vss nmos_lvt  l=20n nfin=1
Ncr0   cr0  er0  dr   vdd pmos_slvt l=20n nfin=1
Ncr0r  cr0  er0  vss  vss nmos_lvt  l=20n nfin=1
Ccr0   cr0  vss {15a*cscale}
Nsr0   sr0  el0  dr   vdd pmos_slvt l=20n nfin=1
Nsr0r  sr0  el0  vss  vss nmos_lvt  l=20n nfin=1

Nel1a  el1  trim_1 vdd  vdd pmos_lvt  l=20n nfin=1
Nel1b  el1  trim_5 vdd  vdd pmos_lvt  l=20n nfin=1
Nel1c  el1  trim_1 nl1  vss nmos_lvt  l=20n nfin=1
Nel1d  nl1  trim_5 vss  vss nmos_lvt  l=20n nfin=1
Ner1a  er1  trim_1 vdd  vdd pmos_lvt  l=20n nfin=1
Ner1b  er1  signb  vdd  vdd pmos_lvt  l=20n nfin=1
Ner1c  er1  trim_1 nr1  vss nmos_lvt  l=20n nfin=1
Ner1d  nr1  signb  vss  vss nmos_lvt  l=20n nfin=1
Ncl1   cl1  el1  dl   vdd pmos_slvt l=20n nfin=1
Ncl1r  cl1  el1  vss  vss nmos_lvt  l=20n nfin=1
Ccl1   cl1  vss {30a*cscale}
Nsl1   sl1  er1  dl   vdd pmos_slvt l=20n nfin=1
Nsl1r  sl1  er1  vss  vss nmos_lvt  l=20n nfin=1
Ncr1   cr1  er1  dr   vdd pmos_slvt l=20n nfin=1
Ncr1r  cr1  er1  vss  vss nmos_lvt  l=20n nfin=1
Ccr1   cr1  vss {30a*cscale}
Nsr1   sr1  el1  dr   vdd pmos_slvt l=20n nfin=1
Nsr1r  sr1  el1  vss  vss nmos_lvt  l=20n nfin=1

Nel2a  el2  trim_2 vdd  vdd pmos_lvt  l=20n nfin=1
Nel2b  el2  trim_5 vdd  vdd pmos_lvt  l=20n nfin=1
Nel2c  el2  trim_2 nl2  vss nmos_lvt  l=20n nfin=1
Nel2d  nl2  trim_5 vss  vss nmos_lvt  l=20n nfin=1
Ner2a  er2  trim_2 vdd  vdd pmos_lvt  l=20n nfin=1
Ner2b  er2  signb  vdd  vdd pmos_lvt  l=20n nfin=1
Ner2c  er2  trim_2 nr2  vss nmos_lvt  l=20n nfin=1
Ner2d  nr2  signb  vss  vss nmos_lvt  l=20n nfin=1
Ncl2   cl2  el2  dl   vdd pmos_slvt l=20n nfin=1
Ncl2r  cl2  el2  vss  vss nmos_lvt  l=20n nfin=1
Ccl2   cl2  vss {60a*cscale}
Nsl2   sl2  er2  dl   vdd pmos_slvt l=20n nfin=1
Nsl2r  sl2  er2  vss  vss nmos_lvt  l=20n nfin=1
Ncr2   cr2  er2  dr   vdd pmos_slvt l=20n nfin=1
Ncr2r  cr2  er2  vss  vss nmos_lvt  l=20n nfin=1
Ccr2   cr2  vss {60a*cscale}
Nsr2   sr2  el2  dr   vdd pmos_slvt l=20n nfin=1
Nsr2r  sr2  el2  vss  vss nmos_lvt  l=20n nfin=1

Nel3a  el3  trim_3 vdd  vdd pmos_lvt  l=20n nfin=1
Nel3b  el3  trim_5 vdd  vdd pmos_lvt  l=20n nfin=1
Nel3c  el3  trim_3 nl3  vss nmos_lvt  l=20n nfin=1
Nel3d  nl3  trim_5 vss  vss nmos_lvt  l=20n nfin=1
Ner3a  er3  trim_3 vdd  vdd pmos_lvt  l=20n nfin=1
Ner3b  er3  signb  vdd  vdd pmos_lvt  l=20n nfin=1
Ner3c  er3  trim_3 nr3  vss nmos_lvt  l=20n nfin=1
Ner3d  nr3  signb  vss  vss nmos_lvt  l=20n nfin=1
Ncl3   cl3  el3  dl   vdd pmos_slvt l=20n nfin=2
Ncl3r  cl3  el3  vss  vss nmos_lvt  l=20n nfin=1
Ccl3   cl3  vss {120a*cscale}
Nsl3   sl3  er3  dl   vdd pmos_slvt l=20n nfin=2
Nsl3r  sl3  er3  vss  vss nmos_lvt  l=20n nfin=1
Ncr3   cr3  er3  dr   vdd pmos_slvt l=20n nfin=2
Ncr3r  cr3  er3  vss  vss nmos_lvt  l=20n nfin=1
Ccr3   cr3  vss {120a*cscale}
Nsr3   sr3  el3  dr   vdd pmos_slvt l=20n nfin=2
Nsr3r  sr3  el3  vss  vss nmos_lvt  l=20n nfin=1

Nel4a  el4  trim_4 vdd  vdd pmos_lvt  l=20n nfin=1
Nel4b  el4  trim_5 vdd  vdd pmos_lvt  l=20n nfin=1
Nel4c  el4  trim_4 nl4  vss nmos_lvt  l=20n nfin=1
Nel4d  nl4  trim_5 vss  vss nmos_lvt  l=20n nfin=1
Ner4a  er4  trim_4 vdd  vdd pmos_lvt  l=20n nfin=1
Ner4b  er4  signb  vdd  vdd pmos_lvt  l=20n nfin=1
Ner4c  er4  trim_4 nr4  vss nmos_lvt  l=20n nfin=1
Ner4d  nr4  signb  vss  vss nmos_lvt  l=20n nfin=1
Ncl4   cl4  el4  dl   vdd pmos_slvt l=20n nfin=4
Ncl4r  cl4  el4  vss  vss nmos_lvt  l=20n nfin=1
Ccl4   cl4  vss {240a*cscale}
Nsl4   sl4  er4  dl   vdd pmos_slvt l=20n nfin=4
Nsl4r  sl4  er4  vss  vss nmos_lvt  l=20n nfin=1
Ncr4   cr4  er4  dr   vdd pmos_slvt l=20n nfin=4
Ncr4r  cr4  er4  vss  vss nmos_lvt  l=20n nfin=1
Ccr4   cr4  vss {240a*cscale}
Nsr4   sr4  el4  dr   vdd pmos_slvt l=20n nfin=4
Nsr4r  sr4  el4  vss  vss nmos_lvt  l=20n nfin=1

* wire loads
Cw_tail tail vss {0.15f*wire*cscale}
Cw_dl   dl   vss {0.15f*wire*cscale}
Cw_dr   dr   vss {0.15f*wire*cscale}
Cw_ol   ol   vss {0.15f*wire*cscale}
Cw_or   or   vss {0.15f*wire*cscale}
Cw_sq   sq   vss {0.15f*wire*cscale}
Cw_sb   sb   vss {0.15f*wire*cscale}

Cw_signb signb vss {0.15f*wire*cscale}
Cw_el0 el0 vss {0.15f*wire*cscale}
Cw_er0 er0 vss {0.15f*wire*cscale}
Cw_nl0 nl0 vss {0.15f*wire*cscale}
Cw_nr0 nr0 vss {0.15f*wire*cscale}
Cw_cl0 cl0 vss {0.15f*wire*cscale}
Cw_sl0 sl0 vss {0.15f*wire*cscale}
Cw_cr0 cr0 vss {0.15f*wire*cscale}
Cw_sr0 sr0 vss {0.15f*wire*cscale}
Cw_el1 el1 vss {0.15f*wire*cscale}
Cw_er1 er1 vss {0.15f*wire*cscale}
Cw_nl1 nl1 vss {0.15f*wire*cscale}
Cw_nr1 nr1 vss {0.15f*wire*cscale}
Cw_cl1 cl1 vss {0.15f*wire*cscale}
Cw_sl1 sl1 vss {0.15f*wire*cscale}
Cw_cr1 cr1 vss {0.15f*wire*cscale}
Cw_sr1 sr1 vss {0.15f*wire*cscale}
Cw_el2 el2 vss {0.15f*wire*cscale}
Cw_er2 er2 vss {0.15f*wire*cscale}
Cw_nl2 nl2 vss {0.15f*wire*cscale}
Cw_nr2 nr2 vss {0.15f*wire*cscale}
Cw_cl2 cl2 vss {0.15f*wire*cscale}
Cw_sl2 sl2 vss {0.15f*wire*cscale}
Cw_cr2 cr2 vss {0.15f*wire*cscale}
Cw_sr2 sr2 vss {0.15f*wire*cscale}
Cw_el3 el3 vss {0.15f*wire*cscale}
Cw_er3 er3 vss {0.15f*wire*cscale}
Cw_nl3 nl3 vss {0.15f*wire*cscale}
Cw_nr3 nr3 vss {0.15f*wire*cscale}
Cw_cl3 cl3 vss {0.15f*wire*cscale}
Cw_sl3 sl3 vss {0.15f*wire*cscale}
Cw_cr3 cr3 vss {0.15f*wire*cscale}
Cw_sr3 sr3 vss {0.15f*wire*cscale}
Cw_el4 el4 vss {0.15f*wire*cscale}
Cw_er4 er4 vss {0.15f*wire*cscale}
Cw_nl4 nl4 vss {0.15f*wire*cscale}
Cw_nr4 nr4 vss {0.15f*wire*cscale}
Cw_cl4 cl4 vss {0.15f*wire*cscale}
Cw_sl4 sl4 vss {0.15f*wire*cscale}
Cw_cr4 cr4 vss {0.15f*wire*cscale}
Cw_sr4 sr4 vss {0.15f*wire*cscale}

.ends comparator
