* ==============================================================================
* comparator.sp    StrongARM comparator with SR latch and trim
* ==============================================================================

.subckt comparator inp inn refp refn clk trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 q qb vdd vss dvt_sig=0 dvt_ref=0

* ------------------------------------------------------------------------------
* Latch core
* ------------------------------------------------------------------------------

* split tails
* Each pair has its own small tail, so its current and gm are set by the tail
* and not by the input common mode, which the hold capacitor kick pulls down.
Ntails  tails clk   vss   vss nmos_lvt  l=20n nfin=6    $ current-limited, 4x less CM sensitive
Ntailr  tailr clk   vss   vss nmos_lvt  l=20n nfin=6    $ matches the signal tail

* input pairs
Nsigp   dl    inp   tails vss nmos_slvt l=20n nfin=16 delvtrand={dvt_sig}   $ 10 mV sigma, slvt for 0.35 V input
Nsign   dr    inn   tails vss nmos_slvt l=20n nfin=16
Nrefn   dl    rni   tailr vss nmos_slvt l=20n nfin=16 delvtrand={dvt_ref}   $ same size as the signal pair
Nrefp   dr    rpi   tailr vss nmos_slvt l=20n nfin=16

* reference kick replica
* The reference gates sit on their own small capacitor behind a resistor, so the
* reference pair is kicked like the signal pair on its shared hold capacitor.
Rrp     refp  rpi   {13k*rscale}                       $ 29 ps with Crp, settles within reset
Rrn     refn  rni   {13k*rscale}
Crp     rpi   vss   {2.2f*cscale}                      $ hold node share less own gate: (12f + 4f wire + 7 gates)/7
Crn     rni   vss   {2.2f*cscale}

* kick neutralisation
Cnsp    inp   dr    {0.4f*cscale}                      $ cancels the gate-drain kick of a decision
Cnsn    inn   dl    {0.4f*cscale}
Cnrp    rpi   dl    {0.4f*cscale}
Cnrn    rni   dr    {0.4f*cscale}

* regenerative pair
Nxl     ol    or    dl    vss nmos_lvt  l=20n nfin=4
Nxr     or    ol    dr    vss nmos_lvt  l=20n nfin=4
Nxpl    ol    or    vdd   vdd pmos_lvt  l=20n nfin=4
Nxpr    or    ol    vdd   vdd pmos_lvt  l=20n nfin=4

* precharge
Nprol   ol    clk   vdd   vdd pmos_lvt  l=20n nfin=2
Npror   or    clk   vdd   vdd pmos_lvt  l=20n nfin=2
Nprdl   dl    clk   vdd   vdd pmos_lvt  l=20n nfin=2
Nprdr   dr    clk   vdd   vdd pmos_lvt  l=20n nfin=2

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* The latch output drives the lower device of each NAND stack, whose bias does
* not depend on the stored state, so the latch adds no state-dependent load.
Nsq1    q     ol    vdd   vdd pmos_slvt l=20n nfin=6    $ 5 um of route and the first adder
Nsq2    q     qb    vdd   vdd pmos_slvt l=20n nfin=6
Nsq3    q     qb    sq    vss nmos_slvt l=20n nfin=6
Nsq4    sq    ol    vss   vss nmos_slvt l=20n nfin=6
Nsb1    qb    or    vdd   vdd pmos_slvt l=20n nfin=6
Nsb2    qb    q     vdd   vdd pmos_slvt l=20n nfin=6
Nsb3    qb    q     sb    vss nmos_slvt l=20n nfin=6
Nsb4    sb    or    vss   vss nmos_slvt l=20n nfin=6

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Each bit hangs a capacitor from an integration node and grounds its far plate
* through two series switches (magnitude, then side). A clear bit leaves the
* plate floating, which is the same on both sides. trim_5 = 1 loads dl and
* raises the threshold.

* side select
Nsgn    signb trim_5 vss  vss nmos_lvt  l=20n nfin=1
Nsgp    signb trim_5 vdd  vdd pmos_lvt  l=20n nfin=1

* bit 0
Ctl0    dl    xl0   {246a*cscale}                      $ about 3 mV step at tt in a loaded slice, 2.5 to 4.9 by comparator
Ntl0    xl0   trim_0 yl0  vss nmos_slvt l=20n nfin=1
Nsl0    yl0   trim_5 vss  vss nmos_slvt l=20n nfin=1
Ctr0    dr    xr0   {246a*cscale}
Ntr0    xr0   trim_0 yr0  vss nmos_slvt l=20n nfin=1
Nsr0    yr0   signb vss   vss nmos_slvt l=20n nfin=1

* bit 1
Ctl1    dl    xl1   {381a*cscale}
Ntl1    xl1   trim_1 yl1  vss nmos_slvt l=20n nfin=1
Nsl1    yl1   trim_5 vss  vss nmos_slvt l=20n nfin=1
Ctr1    dr    xr1   {381a*cscale}
Ntr1    xr1   trim_1 yr1  vss nmos_slvt l=20n nfin=1
Nsr1    yr1   signb vss   vss nmos_slvt l=20n nfin=1

* bit 2
Ctl2    dl    xl2   {610a*cscale}
Ntl2    xl2   trim_2 yl2  vss nmos_slvt l=20n nfin=2    $ switch scaled with its capacitor
Nsl2    yl2   trim_5 vss  vss nmos_slvt l=20n nfin=2
Ctr2    dr    xr2   {610a*cscale}
Ntr2    xr2   trim_2 yr2  vss nmos_slvt l=20n nfin=2
Nsr2    yr2   signb vss   vss nmos_slvt l=20n nfin=2

* bit 3
Ctl3    dl    xl3   {1016a*cscale}
Ntl3    xl3   trim_3 yl3  vss nmos_slvt l=20n nfin=4
Nsl3    yl3   trim_5 vss  vss nmos_slvt l=20n nfin=4
Ctr3    dr    xr3   {1016a*cscale}
Ntr3    xr3   trim_3 yr3  vss nmos_slvt l=20n nfin=4
Nsr3    yr3   signb vss   vss nmos_slvt l=20n nfin=4

* bit 4
Ctl4    dl    xl4   {1760a*cscale}                     $ sized for a monotonic step from 15 to 16
Ntl4    xl4   trim_4 yl4  vss nmos_slvt l=20n nfin=6
Nsl4    yl4   trim_5 vss  vss nmos_slvt l=20n nfin=6
Ctr4    dr    xr4   {1760a*cscale}
Ntr4    xr4   trim_4 yr4  vss nmos_slvt l=20n nfin=6
Nsr4    yr4   signb vss   vss nmos_slvt l=20n nfin=6

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_tails  tails vss {0.15f*wire*cscale}
Cw_tailr  tailr vss {0.15f*wire*cscale}
Cw_rpi    rpi   vss {0.15f*wire*cscale}
Cw_rni    rni   vss {0.15f*wire*cscale}
Cw_dl     dl    vss {0.15f*wire*cscale}
Cw_dr     dr    vss {0.15f*wire*cscale}
Cw_ol     ol    vss {0.15f*wire*cscale}
Cw_or     or    vss {0.15f*wire*cscale}
Cw_sq     sq    vss {0.15f*wire*cscale}
Cw_sb     sb    vss {0.15f*wire*cscale}
Cw_signb  signb vss {0.15f*wire*cscale}
Cw_xl0    xl0   vss {0.15f*wire*cscale}
Cw_yl0    yl0   vss {0.15f*wire*cscale}
Cw_xr0    xr0   vss {0.15f*wire*cscale}
Cw_yr0    yr0   vss {0.15f*wire*cscale}
Cw_xl1    xl1   vss {0.15f*wire*cscale}
Cw_yl1    yl1   vss {0.15f*wire*cscale}
Cw_xr1    xr1   vss {0.15f*wire*cscale}
Cw_yr1    yr1   vss {0.15f*wire*cscale}
Cw_xl2    xl2   vss {0.15f*wire*cscale}
Cw_yl2    yl2   vss {0.15f*wire*cscale}
Cw_xr2    xr2   vss {0.15f*wire*cscale}
Cw_yr2    yr2   vss {0.15f*wire*cscale}
Cw_xl3    xl3   vss {0.15f*wire*cscale}
Cw_yl3    yl3   vss {0.15f*wire*cscale}
Cw_xr3    xr3   vss {0.15f*wire*cscale}
Cw_yr3    yr3   vss {0.15f*wire*cscale}
Cw_xl4    xl4   vss {0.15f*wire*cscale}
Cw_yl4    yl4   vss {0.15f*wire*cscale}
Cw_xr4    xr4   vss {0.15f*wire*cscale}
Cw_yr4    yr4   vss {0.15f*wire*cscale}

.ends comparator
