ctle signoff bench: pad-to-output AC response loaded by four slices
* ==============================================================================
* ctle.sp    CTLE response, output pole and headroom
* ==============================================================================

.param wire=1
.param lsb=20m

* ------------------------------------------------------------------------------
* Supplies and bench bias
* ------------------------------------------------------------------------------
* The CTLE and its bias have a rail of their own, so that the printed supply
* current is theirs alone.

Vctle   supply        0   {vdd}
Vslice  supply_slice  0   {vdd}
Ibias   supply  ibias     50u

* ------------------------------------------------------------------------------
* Far end and front end
* ------------------------------------------------------------------------------
* The far end is differential about the termination common mode. Esn mirrors
* Vsp, so one source sets both the AC stimulus and the DC swing sweep.

Vsp     farp    vcm     dc 0 ac 0.5
Esn     farn    vcm     vcm farp 1
Rsp     farp    padp    50
Rsn     farn    padn    50

Xterm   padp padn vcm supply_slice 0 term
Xbias   ibias nbias_ctle nbias_ladder supply 0 bias
Xctle   padp padn outp outn nbias_ctle 0 0 0 0 0 supply 0 ctle

* output probe, zero except in the output impedance run
Iprobep 0       outp    dc 0 ac 0
Iproben 0       outn    dc 0 ac 0

* ------------------------------------------------------------------------------
* Slices
* ------------------------------------------------------------------------------
* Slices 0 and 1 track (clock low, comparators in reset) and slices 2 and 3
* hold (clock high, comparators latched), as at any instant in the lane.

Cwp     outp    0       {0.2f*80*wire*cscale}
Cwn     outn    0       {0.2f*80*wire*cscale}

Vcal    calbus  0       {vdd/2}
Xhold0  outp outn 0            0 calbus calbus hold0p hold0n supply_slice 0 track_hold
Xhold1  outp outn 0            0 calbus calbus hold1p hold1n supply_slice 0 track_hold
Xhold2  outp outn supply_slice 0 calbus calbus hold2p hold2n supply_slice 0 track_hold
Xhold3  outp outn supply_slice 0 calbus calbus hold3p hold3n supply_slice 0 track_hold

* slice wire on the hold nodes
Cw0p    hold0p  0       {0.2f*20*wire*cscale}
Cw0n    hold0n  0       {0.2f*20*wire*cscale}
Cw1p    hold1p  0       {0.2f*20*wire*cscale}
Cw1n    hold1n  0       {0.2f*20*wire*cscale}
Cw2p    hold2p  0       {0.2f*20*wire*cscale}
Cw2n    hold2n  0       {0.2f*20*wire*cscale}
Cw3p    hold3p  0       {0.2f*20*wire*cscale}
Cw3n    hold3n  0       {0.2f*20*wire*cscale}

* Bench fixture, not part of the IP. A holding slice leaves its hold nodes on
* capacitors alone, so 100 Mohm ties each to a held value of +LSB/2 about
* vdd/2. Without it the operating point fell back to a transient solution.
Vheldp  heldp   0       {vdd/2+lsb/4}
Vheldn  heldn   0       {vdd/2-lsb/4}
Rfix2p  hold2p  heldp   100meg
Rfix2n  hold2n  heldn   100meg
Rfix3p  hold3p  heldp   100meg
Rfix3n  hold3n  heldn   100meg

* ladder taps at 0, +-1, +-2 and +-3 LSB
Vrefp1  refp1   0       {vdd/2-1.5*lsb}
Vrefn1  refn1   0       {vdd/2+1.5*lsb}
Vrefp2  refp2   0       {vdd/2-1.0*lsb}
Vrefn2  refn2   0       {vdd/2+1.0*lsb}
Vrefp3  refp3   0       {vdd/2-0.5*lsb}
Vrefn3  refn3   0       {vdd/2+0.5*lsb}
Vrefp4  refp4   0       {vdd/2}
Vrefn4  refn4   0       {vdd/2}
Vrefp5  refp5   0       {vdd/2+0.5*lsb}
Vrefn5  refn5   0       {vdd/2-0.5*lsb}
Vrefp6  refp6   0       {vdd/2+1.0*lsb}
Vrefn6  refn6   0       {vdd/2-1.0*lsb}
Vrefp7  refp7   0       {vdd/2+1.5*lsb}
Vrefn7  refn7   0       {vdd/2-1.5*lsb}

* seven comparators on each slice, trims at zero
Xc01 hold0p hold0n refp1 refn1 0 0 0 0 0 0 0 q01 qb01 supply_slice 0 comparator
Xc02 hold0p hold0n refp2 refn2 0 0 0 0 0 0 0 q02 qb02 supply_slice 0 comparator
Xc03 hold0p hold0n refp3 refn3 0 0 0 0 0 0 0 q03 qb03 supply_slice 0 comparator
Xc04 hold0p hold0n refp4 refn4 0 0 0 0 0 0 0 q04 qb04 supply_slice 0 comparator
Xc05 hold0p hold0n refp5 refn5 0 0 0 0 0 0 0 q05 qb05 supply_slice 0 comparator
Xc06 hold0p hold0n refp6 refn6 0 0 0 0 0 0 0 q06 qb06 supply_slice 0 comparator
Xc07 hold0p hold0n refp7 refn7 0 0 0 0 0 0 0 q07 qb07 supply_slice 0 comparator
Xc11 hold1p hold1n refp1 refn1 0 0 0 0 0 0 0 q11 qb11 supply_slice 0 comparator
Xc12 hold1p hold1n refp2 refn2 0 0 0 0 0 0 0 q12 qb12 supply_slice 0 comparator
Xc13 hold1p hold1n refp3 refn3 0 0 0 0 0 0 0 q13 qb13 supply_slice 0 comparator
Xc14 hold1p hold1n refp4 refn4 0 0 0 0 0 0 0 q14 qb14 supply_slice 0 comparator
Xc15 hold1p hold1n refp5 refn5 0 0 0 0 0 0 0 q15 qb15 supply_slice 0 comparator
Xc16 hold1p hold1n refp6 refn6 0 0 0 0 0 0 0 q16 qb16 supply_slice 0 comparator
Xc17 hold1p hold1n refp7 refn7 0 0 0 0 0 0 0 q17 qb17 supply_slice 0 comparator
Xc21 hold2p hold2n refp1 refn1 supply_slice 0 0 0 0 0 0 q21 qb21 supply_slice 0 comparator
Xc22 hold2p hold2n refp2 refn2 supply_slice 0 0 0 0 0 0 q22 qb22 supply_slice 0 comparator
Xc23 hold2p hold2n refp3 refn3 supply_slice 0 0 0 0 0 0 q23 qb23 supply_slice 0 comparator
Xc24 hold2p hold2n refp4 refn4 supply_slice 0 0 0 0 0 0 q24 qb24 supply_slice 0 comparator
Xc25 hold2p hold2n refp5 refn5 supply_slice 0 0 0 0 0 0 q25 qb25 supply_slice 0 comparator
Xc26 hold2p hold2n refp6 refn6 supply_slice 0 0 0 0 0 0 q26 qb26 supply_slice 0 comparator
Xc27 hold2p hold2n refp7 refn7 supply_slice 0 0 0 0 0 0 q27 qb27 supply_slice 0 comparator
Xc31 hold3p hold3n refp1 refn1 supply_slice 0 0 0 0 0 0 q31 qb31 supply_slice 0 comparator
Xc32 hold3p hold3n refp2 refn2 supply_slice 0 0 0 0 0 0 q32 qb32 supply_slice 0 comparator
Xc33 hold3p hold3n refp3 refn3 supply_slice 0 0 0 0 0 0 q33 qb33 supply_slice 0 comparator
Xc34 hold3p hold3n refp4 refn4 supply_slice 0 0 0 0 0 0 q34 qb34 supply_slice 0 comparator
Xc35 hold3p hold3n refp5 refn5 supply_slice 0 0 0 0 0 0 q35 qb35 supply_slice 0 comparator
Xc36 hold3p hold3n refp6 refn6 supply_slice 0 0 0 0 0 0 q36 qb36 supply_slice 0 comparator
Xc37 hold3p hold3n refp7 refn7 supply_slice 0 0 0 0 0 0 q37 qb37 supply_slice 0 comparator

.control
op

* common modes and supply
let vcm_out  = (v(outp) + v(outn)) / 2
let vcm_in   = (v(padp) + v(padn)) / 2
let vcm_held = (v(hold0p) + v(hold0n)) / 2
let supply_ma = -1e3 * i(vctle)
let energy_pj_bit = supply_ma * 1e-3 * v(supply) / 16e9 * 1e12
echo "vcm_out = $&vcm_out"
echo "vcm_in = $&vcm_in"
echo "vcm_held = $&vcm_held"
echo "supply_ma = $&supply_ma"
echo "energy_pj_bit = $&energy_pj_bit"
let cm_good = abs(vcm_out - 0.35) <= 0.025
set cm_good = "$&cm_good"

* ------------------------------------------------------------------------------
* Headroom over the swing
* ------------------------------------------------------------------------------
* The far end's full 450 mVppd reaches the pad as 225 mVppd at DC, the largest
* swing the CTLE sees. Every device that must stay saturated is checked at
* each step of the sweep.

dc vsp -0.1125 0.1125 0.0225
let vds_in_p    = v(outn) - v(xctle.source_p)
let vds_in_n    = v(outp) - v(xctle.source_n)
let vds_tail_p  = v(xctle.source_p)
let vds_tail_n  = v(xctle.source_n)
let vds_sink_a0 = v(xctle.sink_a0)
let vds_sink_b0 = v(xctle.sink_b0)
let vds_sink_a1 = v(xctle.sink_a1)
let vds_sink_b1 = v(xctle.sink_b1)
let vds_sink_a2 = v(xctle.sink_a2)
let vds_sink_b2 = v(xctle.sink_b2)
let vds_sink_a3 = v(xctle.sink_a3)
let vds_sink_b3 = v(xctle.sink_b3)
let vds_min = vecmin(vds_in_p)
foreach name vds_in_n vds_tail_p vds_tail_n vds_sink_a0 vds_sink_b0 vds_sink_a1 vds_sink_b1 vds_sink_a2 vds_sink_b2 vds_sink_a3 vds_sink_b3
  if vecmin($name) < vds_min
    let vds_min = vecmin($name)
  end
end
let swing_out = v(outp) - v(outn)
let swing_mv = 1e3 * (vecmax(swing_out) - vecmin(swing_out))
echo "vds_min = $&vds_min"
echo "out_swing_mvpp = $&swing_mv"

* ------------------------------------------------------------------------------
* Gain and peaking
* ------------------------------------------------------------------------------
* Peaking is printed only for a live stage (common mode within 25 mV of
* 0.35 V, DC gain within 6 dB of unity), because a dead stage shows a large
* ratio of two small gains.

ac lin 3 1e6 8e9
let h = mag(v(outp) - v(outn)) / mag(v(padp) - v(padn))
let dc_gain_db = 20 * log10(h[0])
let peaking_db = 20 * log10(h[2]) - dc_gain_db
echo "dc_gain_db = $&dc_gain_db"
let gain_good = abs(dc_gain_db) <= 6
if $cm_good
  if gain_good
    echo "peaking_db = $&peaking_db"
  else
    echo "ctle bench: DC gain out of range, peaking_db withheld"
  end
else
  echo "ctle bench: output common mode out of range, peaking_db withheld"
end

ac dec 40 1e6 40e9
let hs = mag(v(outp) - v(outn)) / mag(v(padp) - v(padn))
let fr = real(frequency)
let hmax = vecmax(hs)
let peak_freq_ghz = fr[0] / 1e9
let k = 0
while k < length(hs)
  if hs[k] >= hmax
    let peak_freq_ghz = fr[k] / 1e9
  end
  let k = k + 1
end
echo "peak_freq_ghz = $&peak_freq_ghz"

* ------------------------------------------------------------------------------
* Output pole
* ------------------------------------------------------------------------------
* With the far end silent, a differential AC current is forced into the
* outputs. The pole is where the loaded output impedance falls 3 dB below its
* value at 1 MHz, interpolated on log frequency.

alter @vsp[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac dec 100 1e6 100e9
let z = mag(v(outp) - v(outn))
let zn = z / z[0]
let fz = real(frequency)
let pole_ghz = -1
let k = 1
while k < length(zn)
  if pole_ghz < 0
    if zn[k] < 0.7071068
      let frac = (zn[k-1] - 0.7071068) / (zn[k-1] - zn[k])
      let pole_ghz = exp(ln(fz[k-1]) + frac * (ln(fz[k]) - ln(fz[k-1]))) / 1e9
    end
  end
  let k = k + 1
end
let rout_ohm = z[0]
echo "rout_ohm = $&rout_ohm"
if pole_ghz > 0
  echo "pole_ghz = $&pole_ghz"
else
  echo "ctle bench: output impedance never fell 3 dB, pole_ghz withheld"
end
.endc

.end
