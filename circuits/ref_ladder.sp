* ==============================================================================
* ref_ladder.sp    resistor reference ladder with span and cal bus
* ==============================================================================

.subckt ref_ladder refp_1 refp_2 refp_3 refp_4 refp_5 refp_6 refp_7 refn_1 refn_2 refn_3 refn_4 refn_5 refn_6 refn_7 calp caln cal_sel_0 cal_sel_1 cal_sel_2 span_0 span_1 nbias_ladder vdd vss

* The string is symmetric about its midpoint, so every tap pair is centred on vdd/2
* over rscale and supply without a bias current. nbias_ladder is left unconnected.

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* The fine taps step by 2.5 mV at vdd 0.7, and only the taps that a span uses
* are drawn out.
Rtop    vdd    sp21   {1904*rscale}    $ 156 uA at tt, 109 uW
Rp18    sp21   sp18   {48*rscale}
Rp15    sp18   sp15   {48*rscale}
Rp14    sp15   sp14   {16*rscale}
Rp12    sp14   sp12   {32*rscale}
Rp10    sp12   sp10   {32*rscale}
Rp8     sp10   sp8    {32*rscale}
Rp7     sp8    sp7    {16*rscale}
Rp6     sp7    sp6    {16*rscale}
Rp5     sp6    sp5    {16*rscale}
Rp4     sp5    sp4    {16*rscale}
Rp0     sp4    mid    {64*rscale}
Rm4     mid    sm4    {64*rscale}
Rm5     sm4    sm5    {16*rscale}
Rm6     sm5    sm6    {16*rscale}
Rm7     sm6    sm7    {16*rscale}
Rm8     sm7    sm8    {16*rscale}
Rm10    sm8    sm10   {32*rscale}
Rm12    sm10   sm12   {32*rscale}
Rm14    sm12   sm14   {32*rscale}
Rm15    sm14   sm15   {16*rscale}
Rm18    sm15   sm18   {48*rscale}
Rm21    sm18   sm21   {48*rscale}
Rbot    sm21   vss    {1904*rscale}

* ------------------------------------------------------------------------------
* Span select
* ------------------------------------------------------------------------------

* span decoder
Nsp0n  span_0b span_0 vss vss nmos_lvt l=20n nfin=1
Nsp0p  span_0b span_0 vdd vdd pmos_lvt l=20n nfin=1
Nsp1n  span_1b span_1 vss vss nmos_lvt l=20n nfin=1
Nsp1p  span_1b span_1 vdd vdd pmos_lvt l=20n nfin=1
Nse0a  se0 span_1  vss  vss nmos_lvt l=20n nfin=1
Nse0b  se0 span_0  vss  vss nmos_lvt l=20n nfin=1
Nse0c  sq0 span_1  vdd  vdd pmos_lvt l=20n nfin=1
Nse0d  se0 span_0  sq0  vdd pmos_lvt l=20n nfin=1
Nse1a  se1 span_1  vss  vss nmos_lvt l=20n nfin=1
Nse1b  se1 span_0b vss  vss nmos_lvt l=20n nfin=1
Nse1c  sq1 span_1  vdd  vdd pmos_lvt l=20n nfin=1
Nse1d  se1 span_0b sq1  vdd pmos_lvt l=20n nfin=1
Nse2a  se2 span_1b vss  vss nmos_lvt l=20n nfin=1
Nse2b  se2 span_0  vss  vss nmos_lvt l=20n nfin=1
Nse2c  sq2 span_1b vdd  vdd pmos_lvt l=20n nfin=1
Nse2d  se2 span_0  sq2  vdd pmos_lvt l=20n nfin=1
Nse3a  se3 span_1b vss  vss nmos_lvt l=20n nfin=1
Nse3b  se3 span_0b vss  vss nmos_lvt l=20n nfin=1
Nse3c  sq3 span_1b vdd  vdd pmos_lvt l=20n nfin=1
Nse3d  se3 span_0b sq3  vdd pmos_lvt l=20n nfin=1

* span multiplexers
* The switches carry no DC current, so their resistance moves no threshold and
* no common mode. Tap 4 passes an always-on switch for an equal source impedance.
Nmx4    refp_4 vdd    mid    vss nmos_slvt l=20n nfin=4    $ 2.2 kohm at tt, sets kick recovery
Nmx50   refp_5 se0    sp4    vss nmos_slvt l=20n nfin=4
Nmx51   refp_5 se1    sp5    vss nmos_slvt l=20n nfin=4
Nmx52   refp_5 se2    sp6    vss nmos_slvt l=20n nfin=4
Nmx53   refp_5 se3    sp7    vss nmos_slvt l=20n nfin=4
Nmx30   refp_3 se0    sm4    vss nmos_slvt l=20n nfin=4
Nmx31   refp_3 se1    sm5    vss nmos_slvt l=20n nfin=4
Nmx32   refp_3 se2    sm6    vss nmos_slvt l=20n nfin=4
Nmx33   refp_3 se3    sm7    vss nmos_slvt l=20n nfin=4
Nmx60   refp_6 se0    sp8    vss nmos_slvt l=20n nfin=4
Nmx61   refp_6 se1    sp10   vss nmos_slvt l=20n nfin=4
Nmx62   refp_6 se2    sp12   vss nmos_slvt l=20n nfin=4
Nmx63   refp_6 se3    sp14   vss nmos_slvt l=20n nfin=4
Nmx20   refp_2 se0    sm8    vss nmos_slvt l=20n nfin=4
Nmx21   refp_2 se1    sm10   vss nmos_slvt l=20n nfin=4
Nmx22   refp_2 se2    sm12   vss nmos_slvt l=20n nfin=4
Nmx23   refp_2 se3    sm14   vss nmos_slvt l=20n nfin=4
Nmx70   refp_7 se0    sp12   vss nmos_slvt l=20n nfin=4
Nmx71   refp_7 se1    sp15   vss nmos_slvt l=20n nfin=4
Nmx72   refp_7 se2    sp18   vss nmos_slvt l=20n nfin=4
Nmx73   refp_7 se3    sp21   vss nmos_slvt l=20n nfin=4
Nmx10   refp_1 se0    sm12   vss nmos_slvt l=20n nfin=4
Nmx11   refp_1 se1    sm15   vss nmos_slvt l=20n nfin=4
Nmx12   refp_1 se2    sm18   vss nmos_slvt l=20n nfin=4
Nmx13   refp_1 se3    sm21   vss nmos_slvt l=20n nfin=4

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------

* shared taps
* refn_k and refp_(8-k) carry one voltage, so one tap feeds both through a strap.
Rtie1   refn_1 refp_7 {10*rscale}
Rtie2   refn_2 refp_6 {10*rscale}
Rtie3   refn_3 refp_5 {10*rscale}
Rtie4   refn_4 refp_4 {10*rscale}
Rtie5   refn_5 refp_3 {10*rscale}
Rtie6   refn_6 refp_2 {10*rscale}
Rtie7   refn_7 refp_1 {10*rscale}

* tap decoupling
Cdec1   refp_1 vss    {200f*cscale}               $ 200 ohm at 4 GHz against kickback
Cdec2   refp_2 vss    {200f*cscale}
Cdec3   refp_3 vss    {200f*cscale}
Cdec4   refp_4 vss    {200f*cscale}
Cdec5   refp_5 vss    {200f*cscale}
Cdec6   refp_6 vss    {200f*cscale}
Cdec7   refp_7 vss    {200f*cscale}

* ------------------------------------------------------------------------------
* Calibration bus
* ------------------------------------------------------------------------------

* cal select decoder, codes 0 and 4 both select tap 4
Ncs0n  cal_sel_0b cal_sel_0 vss vss nmos_lvt l=20n nfin=1
Ncs0p  cal_sel_0b cal_sel_0 vdd vdd pmos_lvt l=20n nfin=1
Ncs1n  cal_sel_1b cal_sel_1 vss vss nmos_lvt l=20n nfin=1
Ncs1p  cal_sel_1b cal_sel_1 vdd vdd pmos_lvt l=20n nfin=1
Ncs2n  cal_sel_2b cal_sel_2 vss vss nmos_lvt l=20n nfin=1
Ncs2p  cal_sel_2b cal_sel_2 vdd vdd pmos_lvt l=20n nfin=1
Nce4a  ce4 cal_sel_0 vss  vss nmos_lvt l=20n nfin=1
Nce4b  ce4 cal_sel_1 vss  vss nmos_lvt l=20n nfin=1
Nce4c  cq4 cal_sel_0 vdd  vdd pmos_lvt l=20n nfin=1
Nce4d  ce4 cal_sel_1 cq4  vdd pmos_lvt l=20n nfin=1
Nce1a  ce1 cal_sel_0b  vss  vss nmos_lvt l=20n nfin=1
Nce1b  ce1 cal_sel_1   vss  vss nmos_lvt l=20n nfin=1
Nce1c  ce1 cal_sel_2   vss  vss nmos_lvt l=20n nfin=1
Nce1d  cr1 cal_sel_0b  vdd  vdd pmos_lvt l=20n nfin=1
Nce1e  cs1 cal_sel_1   cr1  vdd pmos_lvt l=20n nfin=1
Nce1f  ce1 cal_sel_2   cs1  vdd pmos_lvt l=20n nfin=1
Nce2a  ce2 cal_sel_0   vss  vss nmos_lvt l=20n nfin=1
Nce2b  ce2 cal_sel_1b  vss  vss nmos_lvt l=20n nfin=1
Nce2c  ce2 cal_sel_2   vss  vss nmos_lvt l=20n nfin=1
Nce2d  cr2 cal_sel_0   vdd  vdd pmos_lvt l=20n nfin=1
Nce2e  cs2 cal_sel_1b  cr2  vdd pmos_lvt l=20n nfin=1
Nce2f  ce2 cal_sel_2   cs2  vdd pmos_lvt l=20n nfin=1
Nce3a  ce3 cal_sel_0b  vss  vss nmos_lvt l=20n nfin=1
Nce3b  ce3 cal_sel_1b  vss  vss nmos_lvt l=20n nfin=1
Nce3c  ce3 cal_sel_2   vss  vss nmos_lvt l=20n nfin=1
Nce3d  cr3 cal_sel_0b  vdd  vdd pmos_lvt l=20n nfin=1
Nce3e  cs3 cal_sel_1b  cr3  vdd pmos_lvt l=20n nfin=1
Nce3f  ce3 cal_sel_2   cs3  vdd pmos_lvt l=20n nfin=1
Nce5a  ce5 cal_sel_0b  vss  vss nmos_lvt l=20n nfin=1
Nce5b  ce5 cal_sel_1   vss  vss nmos_lvt l=20n nfin=1
Nce5c  ce5 cal_sel_2b  vss  vss nmos_lvt l=20n nfin=1
Nce5d  cr5 cal_sel_0b  vdd  vdd pmos_lvt l=20n nfin=1
Nce5e  cs5 cal_sel_1   cr5  vdd pmos_lvt l=20n nfin=1
Nce5f  ce5 cal_sel_2b  cs5  vdd pmos_lvt l=20n nfin=1
Nce6a  ce6 cal_sel_0   vss  vss nmos_lvt l=20n nfin=1
Nce6b  ce6 cal_sel_1b  vss  vss nmos_lvt l=20n nfin=1
Nce6c  ce6 cal_sel_2b  vss  vss nmos_lvt l=20n nfin=1
Nce6d  cr6 cal_sel_0   vdd  vdd pmos_lvt l=20n nfin=1
Nce6e  cs6 cal_sel_1b  cr6  vdd pmos_lvt l=20n nfin=1
Nce6f  ce6 cal_sel_2b  cs6  vdd pmos_lvt l=20n nfin=1
Nce7a  ce7 cal_sel_0b  vss  vss nmos_lvt l=20n nfin=1
Nce7b  ce7 cal_sel_1b  vss  vss nmos_lvt l=20n nfin=1
Nce7c  ce7 cal_sel_2b  vss  vss nmos_lvt l=20n nfin=1
Nce7d  cr7 cal_sel_0b  vdd  vdd pmos_lvt l=20n nfin=1
Nce7e  cs7 cal_sel_1b  cr7  vdd pmos_lvt l=20n nfin=1
Nce7f  ce7 cal_sel_2b  cs7  vdd pmos_lvt l=20n nfin=1

* cal bus switches
Ncp1    calp   ce1    refp_1 vss nmos_slvt l=20n nfin=4
Ncn1    caln   ce1    refn_1 vss nmos_slvt l=20n nfin=4
Ncp2    calp   ce2    refp_2 vss nmos_slvt l=20n nfin=4
Ncn2    caln   ce2    refn_2 vss nmos_slvt l=20n nfin=4
Ncp3    calp   ce3    refp_3 vss nmos_slvt l=20n nfin=4
Ncn3    caln   ce3    refn_3 vss nmos_slvt l=20n nfin=4
Ncp4    calp   ce4    refp_4 vss nmos_slvt l=20n nfin=4
Ncn4    caln   ce4    refn_4 vss nmos_slvt l=20n nfin=4
Ncp5    calp   ce5    refp_5 vss nmos_slvt l=20n nfin=4
Ncn5    caln   ce5    refn_5 vss nmos_slvt l=20n nfin=4
Ncp6    calp   ce6    refp_6 vss nmos_slvt l=20n nfin=4
Ncn6    caln   ce6    refn_6 vss nmos_slvt l=20n nfin=4
Ncp7    calp   ce7    refp_7 vss nmos_slvt l=20n nfin=4
Ncn7    caln   ce7    refn_7 vss nmos_slvt l=20n nfin=4

* cal bus decoupling
Ccalp   calp   vss    {100f*cscale}                $ shared by four hold capacitors
Ccaln   caln   vss    {100f*cscale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_mid          mid          vss {0.15f*wire*cscale}
Cw_sp4          sp4          vss {0.15f*wire*cscale}
Cw_sp5          sp5          vss {0.15f*wire*cscale}
Cw_sp6          sp6          vss {0.15f*wire*cscale}
Cw_sp7          sp7          vss {0.15f*wire*cscale}
Cw_sp8          sp8          vss {0.15f*wire*cscale}
Cw_sp10         sp10         vss {0.15f*wire*cscale}
Cw_sp12         sp12         vss {0.15f*wire*cscale}
Cw_sp14         sp14         vss {0.15f*wire*cscale}
Cw_sp15         sp15         vss {0.15f*wire*cscale}
Cw_sp18         sp18         vss {0.15f*wire*cscale}
Cw_sp21         sp21         vss {0.15f*wire*cscale}
Cw_sm4          sm4          vss {0.15f*wire*cscale}
Cw_sm5          sm5          vss {0.15f*wire*cscale}
Cw_sm6          sm6          vss {0.15f*wire*cscale}
Cw_sm7          sm7          vss {0.15f*wire*cscale}
Cw_sm8          sm8          vss {0.15f*wire*cscale}
Cw_sm10         sm10         vss {0.15f*wire*cscale}
Cw_sm12         sm12         vss {0.15f*wire*cscale}
Cw_sm14         sm14         vss {0.15f*wire*cscale}
Cw_sm15         sm15         vss {0.15f*wire*cscale}
Cw_sm18         sm18         vss {0.15f*wire*cscale}
Cw_sm21         sm21         vss {0.15f*wire*cscale}
Cw_span_0b      span_0b      vss {0.15f*wire*cscale}
Cw_span_1b      span_1b      vss {0.15f*wire*cscale}
Cw_se0          se0          vss {0.15f*wire*cscale}
Cw_se1          se1          vss {0.15f*wire*cscale}
Cw_se2          se2          vss {0.15f*wire*cscale}
Cw_se3          se3          vss {0.15f*wire*cscale}
Cw_sq0          sq0          vss {0.15f*wire*cscale}
Cw_sq1          sq1          vss {0.15f*wire*cscale}
Cw_sq2          sq2          vss {0.15f*wire*cscale}
Cw_sq3          sq3          vss {0.15f*wire*cscale}
Cw_cal_sel_0b   cal_sel_0b   vss {0.15f*wire*cscale}
Cw_cal_sel_1b   cal_sel_1b   vss {0.15f*wire*cscale}
Cw_cal_sel_2b   cal_sel_2b   vss {0.15f*wire*cscale}
Cw_ce1          ce1          vss {0.15f*wire*cscale}
Cw_ce2          ce2          vss {0.15f*wire*cscale}
Cw_ce3          ce3          vss {0.15f*wire*cscale}
Cw_ce4          ce4          vss {0.15f*wire*cscale}
Cw_ce5          ce5          vss {0.15f*wire*cscale}
Cw_ce6          ce6          vss {0.15f*wire*cscale}
Cw_ce7          ce7          vss {0.15f*wire*cscale}
Cw_cq4          cq4          vss {0.15f*wire*cscale}
Cw_cr1          cr1          vss {0.15f*wire*cscale}
Cw_cr2          cr2          vss {0.15f*wire*cscale}
Cw_cr3          cr3          vss {0.15f*wire*cscale}
Cw_cr5          cr5          vss {0.15f*wire*cscale}
Cw_cr6          cr6          vss {0.15f*wire*cscale}
Cw_cr7          cr7          vss {0.15f*wire*cscale}
Cw_cs1          cs1          vss {0.15f*wire*cscale}
Cw_cs2          cs2          vss {0.15f*wire*cscale}
Cw_cs3          cs3          vss {0.15f*wire*cscale}
Cw_cs5          cs5          vss {0.15f*wire*cscale}
Cw_cs6          cs6          vss {0.15f*wire*cscale}
Cw_cs7          cs7          vss {0.15f*wire*cscale}

.ends ref_ladder
