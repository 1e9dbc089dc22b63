* ==============================================================================
* term.sp    50 ohm termination with common-mode divider
* ==============================================================================

.subckt term padp padn vcm vdd vss

* line termination
Rtp     padp  vcm   {50*rscale}
Rtn     padn  vcm   {50*rscale}

* common-mode divider
* 9/14 of vdd (0.45 V at 0.7 V), 14 kohm keeps it near 35 uW
Rtop    vdd   vcm   {5k*rscale}
Rbot    vcm   vss   {9k*rscale}

* decoupling
* 2 pF against 3.2 kohm puts the common-mode pole near 25 MHz
Cdec    vcm   vss   {2p*cscale}

.ends term
