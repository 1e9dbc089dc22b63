ctle signoff bench: pad-to-output AC response loaded by four slices
* ==============================================================================
* ctle.sp    CTLE AC response, common modes and headroom
* ==============================================================================

.param wire=1

* supply and bench bias
Vdd     vdd     0       {vdd}
Ibias   vdd     ibias   50u

* far end at the termination common mode
Vsp     farp    vcm     dc 0 ac 0.5
Vsn     farn    vcm     dc 0 ac 0.5 180
Rsp     farp    padp    50
Rsn     farn    padn    50

* front end
Xterm   padp padn vcm vdd 0 term
Xbias   ibias nbias_ctle nbias_ladder vdd 0 bias
Xctle   padp padn outp outn nbias_ctle 0 0 0 0 0 vdd 0 ctle

* four slices, two tracking and two holding, with the CTLE-to-slice wire
Vcal    calbus  0       {vdd/2}
Cwp     outp    0       {0.2f*80*wire*cscale}
Cwn     outn    0       {0.2f*80*wire*cscale}
Xhold0  outp outn 0   0 calbus calbus hold0p hold0n vdd 0 track_hold
Xhold1  outp outn 0   0 calbus calbus hold1p hold1n vdd 0 track_hold
Xhold2  outp outn vdd 0 calbus calbus hold2p hold2n vdd 0 track_hold
Xhold3  outp outn vdd 0 calbus calbus hold3p hold3n vdd 0 track_hold

* seven comparator inputs and the slice wire on each hold node
Ccmp0p  hold0p  0       {10f*cscale}
Ccmp0n  hold0n  0       {10f*cscale}
Ccmp1p  hold1p  0       {10f*cscale}
Ccmp1n  hold1n  0       {10f*cscale}
Ccmp2p  hold2p  0       {10f*cscale}
Ccmp2n  hold2n  0       {10f*cscale}
Ccmp3p  hold3p  0       {10f*cscale}
Ccmp3n  hold3n  0       {10f*cscale}

.control
op

* common modes
let vcm_out = (v(outp) + v(outn)) / 2
let vcm_in  = (v(padp) + v(padn)) / 2

* stacked devices (input pair, tails, trim sinks)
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
let vds_min = vds_in_p
foreach name vds_in_n vds_tail_p vds_tail_n vds_sink_a0 vds_sink_b0 vds_sink_a1 vds_sink_b1 vds_sink_a2 vds_sink_b2 vds_sink_a3 vds_sink_b3
  if $name < vds_min
    let vds_min = $name
  end
end
let supply_ma = -1e3 * i(vdd)
let cm_good = abs(vcm_out - v(vdd) / 2) <= 0.025
set cm_good = "$&cm_good"
echo "vcm_out = $&vcm_out"
echo "vcm_in = $&vcm_in"
echo "vds_min = $&vds_min"
echo "supply_ma = $&supply_ma"

* gain at the lowest frequency and at 8 GHz
* Peaking is printed only for a live stage (common mode within 25 mV of
* vdd/2, DC gain within 6 dB of unity), because a dead stage shows a large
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

* frequency of the gain peak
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
.endc

.end
