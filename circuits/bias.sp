* ==============================================================================
* bias.sp    replica-load bias for CTLE tail and ladder
* ==============================================================================

.subckt bias ibias nbias_ctle nbias_ladder vdd vss

* bench current mirror
Nref      ibias       ibias       vss      vss  nmos_slvt l=20n nfin=8         $ 50 uA at 6.3 uA/fin, gm/ID 12
Nflip     pflip       ibias       vss      vss  nmos_slvt l=20n nfin=4         $ 25 uA
Npflip    pflip       pflip       vdd      vdd  pmos_slvt l=20n nfin=4         $ 6.4 uA/fin, gm/ID 10
Ntail     amp_tail    pflip       vdd      vdd  pmos_slvt l=20n nfin=4         $ 19 uA, 0.12 V across it at tt

* ------------------------------------------------------------------------------
* Replica of one CTLE side at 1/15
* ------------------------------------------------------------------------------
* The loop holds the replica drain at vdd/2 by moving the tail gate, so the
* CTLE load current tracks vdd/(2*R) over rscale, supply and process.

Rrep      vdd         rep_out     {1305*rscale}                                $ 15 x 87 ohm
Nrep_in   rep_out     rep_gate    rep_src  vss  nmos_slvt l=20n nfin=45        $ 675 / 15
Nrep_tail rep_src     nbias_ctle  vss      vss  nmos_slvt l=20n nfin=216       $ 3240 / 15
Nrep_trim rep_out     nbias_ctle  vss      vss  nmos_slvt l=20n nfin=4         $ 60 standing trim fins / 15

* replica input at 9/14 of vdd, as in term
Rgate_top vdd         rep_gate    {50k*rscale}
Rgate_bot rep_gate    vss         {90k*rscale}

* target vdd/2
Rcm_top   vdd         cm_ref      {50k*rscale}
Rcm_bot   cm_ref      vss         {50k*rscale}

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* PMOS inputs leave room for the tail at a vdd/2 input. The NMOS mirror runs
* at the CTLE tail current density, so its diode sits at the nbias_ctle level
* and the amplifier has no systematic offset.

Namp_rep  amp_mirror  rep_out     amp_tail vdd  pmos_slvt l=20n nfin=6         $ 9.6 uA at gm/ID 19
Namp_ref  nbias_ctle  cm_ref      amp_tail vdd  pmos_slvt l=20n nfin=6
Nmir_in   amp_mirror  amp_mirror  vss      vss  nmos_slvt l=20n nfin=8         $ 1.2 uA/fin, as the CTLE tail
Nmir_out  nbias_ctle  amp_mirror  vss      vss  nmos_slvt l=20n nfin=8

* loop compensation
Ccomp     nbias_ctle  vss         {1p*cscale}                                  $ dominant pole, with the tail gates on the same node

* ladder bias filter
* A unit sink (nmos_slvt, nfin=1) on nbias_ladder carries 1.2 uA at Vds 0.2 V
* (tt), scaled as vdd/(2*rscale) with the CTLE tail.
Rladder   nbias_ctle  nbias_ladder  {20k*rscale}                               $ 10 ns against kickback
Cladder   nbias_ladder  vss         {0.5p*cscale}

* wire loads
Cw_pflip      pflip      vss  {0.15f*wire*cscale}
Cw_amp_tail   amp_tail   vss  {0.15f*wire*cscale}
Cw_amp_mirror amp_mirror vss  {0.15f*wire*cscale}
Cw_rep_out    rep_out    vss  {0.15f*wire*cscale}
Cw_rep_src    rep_src    vss  {0.15f*wire*cscale}
Cw_rep_gate   rep_gate   vss  {0.15f*wire*cscale}
Cw_cm_ref     cm_ref     vss  {0.15f*wire*cscale}

.ends bias
