* ==============================================================================
* channel.sp    differential board trace model with pad capacitance
* ==============================================================================

* This is a bench model, not part of the IP, so its R, L and C do not take
* rscale or cscale. Each leg is a 50 ohm odd-mode ladder of 32 sections.

* ------------------------------------------------------------------------------
* ladder section, 1/32 of a leg
* ------------------------------------------------------------------------------
.subckt channel_section a b vss

* series path
Lline    a    n1   150p
Rdc      n1   n2   0.1875

* skin effect, R rising as sqrt(f) from 0.1 to 30 GHz
Rskin1   n2   n3   0.359
Lskin1   n2   n3   871p
Rskin2   n3   n4   0.514
Lskin2   n3   n4   147p
Rskin3   n4   n5   1.21
Lskin3   n4   n5   60.7p
Rskin4   n5   b    3.72
Lskin4   n5   b    29.7p

* shunt capacitance
Cline    b    vss  42f

* dielectric loss, G rising as f from 1 to 30 GHz
Rdiel1   b    d1   5.84k
Cdiel1   d1   vss  29.7f
Rdiel2   b    d2   1.46k
Cdiel2   d2   vss  19.9f
Rdiel3   b    d3   164
Cdiel3   d3   vss  29.7f

.ends channel_section

* ------------------------------------------------------------------------------
* one leg, 32 sections
* ------------------------------------------------------------------------------
.subckt channel_leg in out vss
Xs1   in   s1   vss channel_section
Xs2   s1   s2   vss channel_section
Xs3   s2   s3   vss channel_section
Xs4   s3   s4   vss channel_section
Xs5   s4   s5   vss channel_section
Xs6   s5   s6   vss channel_section
Xs7   s6   s7   vss channel_section
Xs8   s7   s8   vss channel_section
Xs9   s8   s9   vss channel_section
Xs10  s9   s10  vss channel_section
Xs11  s10  s11  vss channel_section
Xs12  s11  s12  vss channel_section
Xs13  s12  s13  vss channel_section
Xs14  s13  s14  vss channel_section
Xs15  s14  s15  vss channel_section
Xs16  s15  s16  vss channel_section
Xs17  s16  s17  vss channel_section
Xs18  s17  s18  vss channel_section
Xs19  s18  s19  vss channel_section
Xs20  s19  s20  vss channel_section
Xs21  s20  s21  vss channel_section
Xs22  s21  s22  vss channel_section
Xs23  s22  s23  vss channel_section
Xs24  s23  s24  vss channel_section
Xs25  s24  s25  vss channel_section
Xs26  s25  s26  vss channel_section
Xs27  s26  s27  vss channel_section
Xs28  s27  s28  vss channel_section
Xs29  s28  s29  vss channel_section
Xs30  s29  s30  vss channel_section
Xs31  s30  s31  vss channel_section
Xs32  s31  out  vss channel_section
.ends channel_leg

* ------------------------------------------------------------------------------
* differential channel
* ------------------------------------------------------------------------------
.subckt channel inp inn outp outn vss

* pad and esd
Cpad_inp   inp   vss  150f
Cpad_inn   inn   vss  150f
Cpad_outp  outp  vss  150f
Cpad_outn  outn  vss  150f

* odd-mode legs
Xleg_p     inp   outp  vss  channel_leg
Xleg_n     inn   outn  vss  channel_leg

.ends channel
