* ==============================================================================
* clock_buffer.sp    inverting buffer for one 4 GHz phase
* ==============================================================================

.subckt clock_buffer in out vdd vss

N1p     n1     in     vdd    vdd pmos_slvt l=20n nfin=4   $ small load on the 50 ohm bench source
N1n     n1     in     vss    vss nmos_slvt l=20n nfin=4
N2p     n2     n1     vdd    vdd pmos_slvt l=20n nfin=10   $ fanout about 3
N2n     n2     n1     vss    vss nmos_slvt l=20n nfin=12
N3p     out    n2     vdd    vdd pmos_slvt l=20n nfin=40   $ 23 fF, 20 to 22 ps edges at ss_hot
N3n     out    n2     vss    vss nmos_slvt l=20n nfin=32   $ fall matched to the rise

* wire loads
Cw_n1 n1 vss {0.15f*wire*cscale}
Cw_n2 n2 vss {0.15f*wire*cscale}

.ends clock_buffer
