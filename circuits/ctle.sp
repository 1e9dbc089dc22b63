* ==============================================================================
* ctle.sp    source-degenerated CTLE with offset trim
* ==============================================================================

.subckt ctle inp inn outp outn nbias_ctle trim_0 trim_1 trim_2 trim_3 trim_4 vdd vss
+ dvt=0

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------

* load resistors
RLp        vdd        outp        {87*rscale}                                        $ 4.0 mA drops vdd/2, pole 11 GHz at ss_hot on the slices
RLn        vdd        outn        {87*rscale}

* input pair
Nin_p      outn       inp         source_p   vss  nmos_slvt l=20n nfin=675 delvtrand={dvt} $ 5.8 uA/fin, gm/ID 12.5, Vgs 0.30 V
Nin_n      outp       inn         source_n   vss  nmos_slvt l=20n nfin=675

* split tail
* The tails run in weak inversion, because at ss_hot the sources sit only 0.11 V
* above vss. A denser tail there showed 55 ohm to ground beside Rdeg/2, and the
* peaking fell with rscale.
Ntail_p    source_p   nbias_ctle  vss        vss  nmos_slvt l=20n nfin=3240          $ 1.2 uA/fin, gm/ID 25 at Vds 0.16 V
Ntail_n    source_n   nbias_ctle  vss        vss  nmos_slvt l=20n nfin=3240

* degeneration
Rdeg       source_p   source_n    {157*rscale}                                       $ DC gain -0.55 dB
Cdeg       source_p   source_n    {1.4p*cscale}                                      $ zero at 0.9 GHz against Rdeg/2 and the tails

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Each bit has two equal current halves. With the bit low, one half loads each
* output. With the bit high, both go to the side chosen by trim_4 (high pulls
* outn down). The load current, and with it the common mode, is then the same
* for every code, and the bias replica carries the standing share.

* sign inverter
Nsign_n    sign_b     trim_4      vss        vss  nmos_slvt l=20n nfin=1
Nsign_p    sign_b     trim_4      vdd        vdd  pmos_slvt l=20n nfin=1

* trim bit 0
Nnand_a0   nand_a0    trim_0      stack_a0   vss  nmos_slvt l=20n nfin=1
Nstack_a0  stack_a0   trim_4      vss        vss  nmos_slvt l=20n nfin=1
Npnand_a0  nand_a0    trim_0      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_a0  nand_a0    trim_4      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_a0    and_a0     nand_a0     vss        vss  nmos_slvt l=20n nfin=1
Npand_a0   and_a0     nand_a0     vdd        vdd  pmos_slvt l=20n nfin=1
Nnand_b0   nand_b0    trim_0      stack_b0   vss  nmos_slvt l=20n nfin=1
Nstack_b0  stack_b0   sign_b      vss        vss  nmos_slvt l=20n nfin=1
Npnand_b0  nand_b0    trim_0      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_b0  nand_b0    sign_b      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_b0    and_b0     nand_b0     vss        vss  nmos_slvt l=20n nfin=1
Npand_b0   and_b0     nand_b0     vdd        vdd  pmos_slvt l=20n nfin=1
Nsink_a0   sink_a0    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=4             $ 1.25 uA/fin as the tail, 0.9 mV LSB
Nsink_b0   sink_b0    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=4
Nhome_a0   outp       nand_a0     sink_a0    vss  nmos_slvt l=20n nfin=1             $ 45 mV drop keeps the sink above 0.25 V
Ncross_a0  outn       and_a0      sink_a0    vss  nmos_slvt l=20n nfin=1
Nhome_b0   outn       nand_b0     sink_b0    vss  nmos_slvt l=20n nfin=1
Ncross_b0  outp       and_b0      sink_b0    vss  nmos_slvt l=20n nfin=1

* trim bit 1
Nnand_a1   nand_a1    trim_1      stack_a1   vss  nmos_slvt l=20n nfin=1
Nstack_a1  stack_a1   trim_4      vss        vss  nmos_slvt l=20n nfin=1
Npnand_a1  nand_a1    trim_1      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_a1  nand_a1    trim_4      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_a1    and_a1     nand_a1     vss        vss  nmos_slvt l=20n nfin=1
Npand_a1   and_a1     nand_a1     vdd        vdd  pmos_slvt l=20n nfin=1
Nnand_b1   nand_b1    trim_1      stack_b1   vss  nmos_slvt l=20n nfin=1
Nstack_b1  stack_b1   sign_b      vss        vss  nmos_slvt l=20n nfin=1
Npnand_b1  nand_b1    trim_1      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_b1  nand_b1    sign_b      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_b1    and_b1     nand_b1     vss        vss  nmos_slvt l=20n nfin=1
Npand_b1   and_b1     nand_b1     vdd        vdd  pmos_slvt l=20n nfin=1
Nsink_a1   sink_a1    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=8
Nsink_b1   sink_b1    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=8
Nhome_a1   outp       nand_a1     sink_a1    vss  nmos_slvt l=20n nfin=2
Ncross_a1  outn       and_a1      sink_a1    vss  nmos_slvt l=20n nfin=2
Nhome_b1   outn       nand_b1     sink_b1    vss  nmos_slvt l=20n nfin=2
Ncross_b1  outp       and_b1      sink_b1    vss  nmos_slvt l=20n nfin=2

* trim bit 2
Nnand_a2   nand_a2    trim_2      stack_a2   vss  nmos_slvt l=20n nfin=1
Nstack_a2  stack_a2   trim_4      vss        vss  nmos_slvt l=20n nfin=1
Npnand_a2  nand_a2    trim_2      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_a2  nand_a2    trim_4      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_a2    and_a2     nand_a2     vss        vss  nmos_slvt l=20n nfin=1
Npand_a2   and_a2     nand_a2     vdd        vdd  pmos_slvt l=20n nfin=1
Nnand_b2   nand_b2    trim_2      stack_b2   vss  nmos_slvt l=20n nfin=1
Nstack_b2  stack_b2   sign_b      vss        vss  nmos_slvt l=20n nfin=1
Npnand_b2  nand_b2    trim_2      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_b2  nand_b2    sign_b      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_b2    and_b2     nand_b2     vss        vss  nmos_slvt l=20n nfin=1
Npand_b2   and_b2     nand_b2     vdd        vdd  pmos_slvt l=20n nfin=1
Nsink_a2   sink_a2    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=16
Nsink_b2   sink_b2    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=16
Nhome_a2   outp       nand_a2     sink_a2    vss  nmos_slvt l=20n nfin=4
Ncross_a2  outn       and_a2      sink_a2    vss  nmos_slvt l=20n nfin=4
Nhome_b2   outn       nand_b2     sink_b2    vss  nmos_slvt l=20n nfin=4
Ncross_b2  outp       and_b2      sink_b2    vss  nmos_slvt l=20n nfin=4

* trim bit 3
Nnand_a3   nand_a3    trim_3      stack_a3   vss  nmos_slvt l=20n nfin=1
Nstack_a3  stack_a3   trim_4      vss        vss  nmos_slvt l=20n nfin=1
Npnand_a3  nand_a3    trim_3      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_a3  nand_a3    trim_4      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_a3    and_a3     nand_a3     vss        vss  nmos_slvt l=20n nfin=1
Npand_a3   and_a3     nand_a3     vdd        vdd  pmos_slvt l=20n nfin=1
Nnand_b3   nand_b3    trim_3      stack_b3   vss  nmos_slvt l=20n nfin=1
Nstack_b3  stack_b3   sign_b      vss        vss  nmos_slvt l=20n nfin=1
Npnand_b3  nand_b3    trim_3      vdd        vdd  pmos_slvt l=20n nfin=1
Npsign_b3  nand_b3    sign_b      vdd        vdd  pmos_slvt l=20n nfin=1
Nand_b3    and_b3     nand_b3     vss        vss  nmos_slvt l=20n nfin=1
Npand_b3   and_b3     nand_b3     vdd        vdd  pmos_slvt l=20n nfin=1
Nsink_a3   sink_a3    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=32
Nsink_b3   sink_b3    nbias_ctle  vss        vss  nmos_slvt l=20n nfin=32
Nhome_a3   outp       nand_a3     sink_a3    vss  nmos_slvt l=20n nfin=8
Ncross_a3  outn       and_a3      sink_a3    vss  nmos_slvt l=20n nfin=8
Nhome_b3   outn       nand_b3     sink_b3    vss  nmos_slvt l=20n nfin=8
Ncross_b3  outp       and_b3      sink_b3    vss  nmos_slvt l=20n nfin=8

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_source_p   source_p   vss  {0.15f*wire*cscale}
Cw_source_n   source_n   vss  {0.15f*wire*cscale}
Cw_sign_b     sign_b     vss  {0.15f*wire*cscale}
Cw_nand_a0    nand_a0    vss  {0.15f*wire*cscale}
Cw_stack_a0   stack_a0   vss  {0.15f*wire*cscale}
Cw_and_a0     and_a0     vss  {0.15f*wire*cscale}
Cw_nand_b0    nand_b0    vss  {0.15f*wire*cscale}
Cw_stack_b0   stack_b0   vss  {0.15f*wire*cscale}
Cw_and_b0     and_b0     vss  {0.15f*wire*cscale}
Cw_sink_a0    sink_a0    vss  {0.15f*wire*cscale}
Cw_sink_b0    sink_b0    vss  {0.15f*wire*cscale}
Cw_nand_a1    nand_a1    vss  {0.15f*wire*cscale}
Cw_stack_a1   stack_a1   vss  {0.15f*wire*cscale}
Cw_and_a1     and_a1     vss  {0.15f*wire*cscale}
Cw_nand_b1    nand_b1    vss  {0.15f*wire*cscale}
Cw_stack_b1   stack_b1   vss  {0.15f*wire*cscale}
Cw_and_b1     and_b1     vss  {0.15f*wire*cscale}
Cw_sink_a1    sink_a1    vss  {0.15f*wire*cscale}
Cw_sink_b1    sink_b1    vss  {0.15f*wire*cscale}
Cw_nand_a2    nand_a2    vss  {0.15f*wire*cscale}
Cw_stack_a2   stack_a2   vss  {0.15f*wire*cscale}
Cw_and_a2     and_a2     vss  {0.15f*wire*cscale}
Cw_nand_b2    nand_b2    vss  {0.15f*wire*cscale}
Cw_stack_b2   stack_b2   vss  {0.15f*wire*cscale}
Cw_and_b2     and_b2     vss  {0.15f*wire*cscale}
Cw_sink_a2    sink_a2    vss  {0.15f*wire*cscale}
Cw_sink_b2    sink_b2    vss  {0.15f*wire*cscale}
Cw_nand_a3    nand_a3    vss  {0.15f*wire*cscale}
Cw_stack_a3   stack_a3   vss  {0.15f*wire*cscale}
Cw_and_a3     and_a3     vss  {0.15f*wire*cscale}
Cw_nand_b3    nand_b3    vss  {0.15f*wire*cscale}
Cw_stack_b3   stack_b3   vss  {0.15f*wire*cscale}
Cw_and_b3     and_b3     vss  {0.15f*wire*cscale}
Cw_sink_a3    sink_a3    vss  {0.15f*wire*cscale}
Cw_sink_b3    sink_b3    vss  {0.15f*wire*cscale}

.ends ctle
