comparator resolve time and energy at 10 mV, both signs
* ==============================================================================
* comparator.sp    comparator resolve time and energy deck
* ==============================================================================

.param wire=1
.param tper=250p tedge=15p vstep=5m cclk_other=8f

* supplies
Vdut   vdd    0 {vdd}
Vdrv   vdrv   0 {vdd}

* bench clock, 50 ohm source
Vph    ph_src 0 PULSE(0 {vdd} 100p {tedge} {tedge} {tper/2-tedge} {tper})
Rph    ph_src ph 50

* bench clock driver
* Two kit inverters stand in for the clock buffer's last stages, and cclk_other
* for the clock pins of the other six comparators and the track-and-hold.
Ndrv1n  ckm  ph   0    0    nmos_lvt l=20n nfin=4
Ndrv1p  ckm  ph   vdrv vdrv pmos_lvt l=20n nfin=6
Ndrv2n  clk  ckm  0    0    nmos_lvt l=20n nfin=12
Ndrv2p  clk  ckm  vdrv vdrv pmos_lvt l=20n nfin=18
Cckm    ckm  0 {0.15f*wire*cscale}
Cclk    clk  0 {cclk_other+0.4f*wire*cscale}

* input, sign alternates every cycle
Vinp   inp_src 0 PULSE({vdd/2-vstep} {vdd/2+vstep} 270p {tedge} {tedge} {tper-tedge} {2*tper})
Vinn   inn_src 0 PULSE({vdd/2+vstep} {vdd/2-vstep} 270p {tedge} {tedge} {tper-tedge} {2*tper})
Rinp   inp_src inp 50
Rinn   inn_src inn 50

* zero threshold
Vref   ref_src 0 {vdd/2}
Rrefp  ref_src refp 50
Rrefn  ref_src refn 50

* trims at zero
Vtrim  trim 0 0

* device under test
Xdut   inp inn refp refn clk trim trim trim trim trim trim q qb vdd 0 comparator

* encoder input and wire
* q drives the first adder of the encoder, 2.5 fF at tt and mid-rail.
Cq     q  0 {2.5f+0.4f*wire*cscale}
Cqb    qb 0 {1f+0.4f*wire*cscale}

.control
tran 0.2p 1.45n

* Every measured name starts at -1 and a figure is printed only if its measures
* succeeded, because a failed measure keeps whatever value the name held before.
let half = 0.5*v(vdd)[0]
let tend = time[length(time)-1]
let tck_pos = -1
let tck_neg = -1
let tq_pos = -1
let tqb_pos = -1
let tq_neg = -1
let tqb_neg = -1
let q_held = -1
let qb_held = -1
let charge = 1
let resolve_pos = -1
let resolve_neg = -1

* clock edges, only on a transient that reached its end
if tend gt 1.449e-9
  meas tran tck_pos when v(clk)=$&half rise=4
  meas tran tck_neg when v(clk)=$&half rise=5
  meas tran charge integ i(Vdut) from=300p to=1300p
end

* positive input: q rises, qb falls
if tck_pos gt 0
  meas tran tq_pos when v(q)=$&half rise=1 td=$&tck_pos
  meas tran tqb_pos when v(qb)=$&half fall=1 td=$&tck_pos
end
if tq_pos gt 0 & tqb_pos gt 0
  let resolve_pos = (tq_pos gt tqb_pos)*tq_pos + (tq_pos le tqb_pos)*tqb_pos - tck_pos
end

* outputs held through the reset before the negative decision
if tck_neg gt 0
  let t_held = tck_neg - 5e-12
  meas tran q_held find v(q) at=$&t_held
  meas tran qb_held find v(qb) at=$&t_held
end

* negative input: qb rises, q falls
if tck_neg gt 0
  meas tran tq_neg when v(q)=$&half fall=1 td=$&tck_neg
  meas tran tqb_neg when v(qb)=$&half rise=1 td=$&tck_neg
end
if tq_neg gt 0 & tqb_neg gt 0
  let resolve_neg = (tq_neg gt tqb_neg)*tq_neg + (tq_neg le tqb_neg)*tqb_neg - tck_neg
end

* A decision counts only inside its own clock period, so a wrong sign, which
* shows up one period later, prints nothing.
let pos_ok = resolve_pos gt 0 & resolve_pos lt 250e-12
let neg_ok = resolve_neg gt 0 & resolve_neg lt 250e-12
let held_ok = q_held gt 1.8*half & qb_held ge 0 & qb_held lt 0.2*half
let resolve_pos_ps = resolve_pos*1e12
let resolve_neg_ps = resolve_neg*1e12
if pos_ok & held_ok
  echo "resolve_pos_ps = $&resolve_pos_ps"
end
if neg_ok & held_ok
  echo "resolve_neg_ps = $&resolve_neg_ps"
end
if pos_ok & neg_ok & held_ok
  let resolve_ps = (resolve_pos_ps gt resolve_neg_ps)*resolve_pos_ps + (resolve_pos_ps le resolve_neg_ps)*resolve_neg_ps
  echo "resolve_ps = $&resolve_ps"
end

* energy of four decisions from the comparator supply
if pos_ok & neg_ok & held_ok & charge lt 0
  let comparator_energy_fj = -charge*v(vdd)[0]/4*1e15
  echo "comparator_energy_fj = $&comparator_energy_fj"
end
.endc

.end
