Digital check: divider, retimer and deserializer from bench codes
* ==============================================================================
* digital_check.sp    clock buffers, divider, retimer and deserializer deck
* ==============================================================================

.param wire=1
.param tcode=80p ccomp=1.25f

* supply
Vdd    vdd    0 {vdd}

* bench phases through 50 ohm, ph_i high for 125 ps from 62.5*i ps
Vph0   phs0   0 PULSE(0 {vdd} 242.5p 15p 15p 110p 250p)
Rph0   phs0   ph_0 50
Vph1   phs1   0 PULSE(0 {vdd} 305p 15p 15p 110p 250p)
Rph1   phs1   ph_1 50
Vph2   phs2   0 PULSE(0 {vdd} 367.5p 15p 15p 110p 250p)
Rph2   phs2   ph_2 50
Vph3   phs3   0 PULSE(0 {vdd} 430p 15p 15p 110p 250p)
Rph3   phs3   ph_3 50

* clock buffers, each with seven comparators, a track-and-hold switch and 60 um of
* wire (ccomp is the clock pin charge of one comparator over vdd at tt)
Xcb0   ph_0 ckb_0 vdd 0 clock_buffer
Cck0   ckb_0 0 {7*ccomp*cscale+0.5f*cscale+12f*wire*cscale}
Xcb1   ph_1 ckb_1 vdd 0 clock_buffer
Cck1   ckb_1 0 {7*ccomp*cscale+0.5f*cscale+12f*wire*cscale}
Xcb2   ph_2 ckb_2 vdd 0 clock_buffer
Cck2   ckb_2 0 {7*ccomp*cscale+0.5f*cscale+12f*wire*cscale}
Xcb3   ph_3 ckb_3 vdd 0 clock_buffer
Cck3   ckb_3 0 {7*ccomp*cscale+0.5f*cscale+12f*wire*cscale}

* Slice i fires as ckb_i rises, about 20 ps after ph_i falls, and its code
* moves tcode after the fall of ph_i. Symbol n carries (n + floor(n/8)) mod 8,
* so codes eight symbols apart differ and a swapped half word is seen.
Vc0_0  cs0_0 0 PWL(0 {vdd} {375p+tcode-7.5p} {vdd} {375p+tcode+7.5p} 0
+ {875p+tcode-7.5p} 0 {875p+tcode+7.5p} {vdd} {1375p+tcode-7.5p} {vdd} {1375p+tcode+7.5p} 0
+ {1875p+tcode-7.5p} 0 {1875p+tcode+7.5p} {vdd} {2375p+tcode-7.5p} {vdd} {2375p+tcode+7.5p} 0
+ {2875p+tcode-7.5p} 0 {2875p+tcode+7.5p} {vdd} {3375p+tcode-7.5p} {vdd} {3375p+tcode+7.5p} 0
+ {3875p+tcode-7.5p} 0 {3875p+tcode+7.5p} {vdd} {4375p+tcode-7.5p} {vdd} {4375p+tcode+7.5p} 0
+ {4875p+tcode-7.5p} 0 {4875p+tcode+7.5p} {vdd} {5375p+tcode-7.5p} {vdd} {5375p+tcode+7.5p} 0
+ {5875p+tcode-7.5p} 0 {5875p+tcode+7.5p} {vdd} {6375p+tcode-7.5p} {vdd} {6375p+tcode+7.5p} 0
+ {6875p+tcode-7.5p} 0 {6875p+tcode+7.5p} {vdd} {7375p+tcode-7.5p} {vdd} {7375p+tcode+7.5p} 0
+ {7875p+tcode-7.5p} 0 {7875p+tcode+7.5p} {vdd} {8375p+tcode-7.5p} {vdd} {8375p+tcode+7.5p} 0
+ {8875p+tcode-7.5p} 0 {8875p+tcode+7.5p} {vdd} {9375p+tcode-7.5p} {vdd} {9375p+tcode+7.5p} 0
+ {9875p+tcode-7.5p} 0 {9875p+tcode+7.5p} {vdd} {10375p+tcode-7.5p} {vdd} {10375p+tcode+7.5p} 0
+ {10875p+tcode-7.5p} 0 {10875p+tcode+7.5p} {vdd})
Rc0_0  cs0_0 code0_0 50
Vc0_1  cs0_1 0 PWL(0 {vdd} {375p+tcode-7.5p} {vdd} {375p+tcode+7.5p} 0
+ {1375p+tcode-7.5p} 0 {1375p+tcode+7.5p} {vdd} {2375p+tcode-7.5p} {vdd} {2375p+tcode+7.5p} 0
+ {3375p+tcode-7.5p} 0 {3375p+tcode+7.5p} {vdd} {4375p+tcode-7.5p} {vdd} {4375p+tcode+7.5p} 0
+ {5375p+tcode-7.5p} 0 {5375p+tcode+7.5p} {vdd} {6375p+tcode-7.5p} {vdd} {6375p+tcode+7.5p} 0
+ {7375p+tcode-7.5p} 0 {7375p+tcode+7.5p} {vdd} {8375p+tcode-7.5p} {vdd} {8375p+tcode+7.5p} 0
+ {9375p+tcode-7.5p} 0 {9375p+tcode+7.5p} {vdd} {10375p+tcode-7.5p} {vdd} {10375p+tcode+7.5p} 0)
Rc0_1  cs0_1 code0_1 50
Vc0_2  cs0_2 0 PWL(0 0 {625p+tcode-7.5p} 0 {625p+tcode+7.5p} {vdd}
+ {875p+tcode-7.5p} {vdd} {875p+tcode+7.5p} 0 {1125p+tcode-7.5p} 0 {1125p+tcode+7.5p} {vdd}
+ {1375p+tcode-7.5p} {vdd} {1375p+tcode+7.5p} 0 {1625p+tcode-7.5p} 0 {1625p+tcode+7.5p} {vdd}
+ {1875p+tcode-7.5p} {vdd} {1875p+tcode+7.5p} 0 {2125p+tcode-7.5p} 0 {2125p+tcode+7.5p} {vdd}
+ {2625p+tcode-7.5p} {vdd} {2625p+tcode+7.5p} 0 {2875p+tcode-7.5p} 0 {2875p+tcode+7.5p} {vdd}
+ {3125p+tcode-7.5p} {vdd} {3125p+tcode+7.5p} 0 {3375p+tcode-7.5p} 0 {3375p+tcode+7.5p} {vdd}
+ {3625p+tcode-7.5p} {vdd} {3625p+tcode+7.5p} 0 {3875p+tcode-7.5p} 0 {3875p+tcode+7.5p} {vdd}
+ {4125p+tcode-7.5p} {vdd} {4125p+tcode+7.5p} 0 {4625p+tcode-7.5p} 0 {4625p+tcode+7.5p} {vdd}
+ {4875p+tcode-7.5p} {vdd} {4875p+tcode+7.5p} 0 {5125p+tcode-7.5p} 0 {5125p+tcode+7.5p} {vdd}
+ {5375p+tcode-7.5p} {vdd} {5375p+tcode+7.5p} 0 {5625p+tcode-7.5p} 0 {5625p+tcode+7.5p} {vdd}
+ {5875p+tcode-7.5p} {vdd} {5875p+tcode+7.5p} 0 {6125p+tcode-7.5p} 0 {6125p+tcode+7.5p} {vdd}
+ {6625p+tcode-7.5p} {vdd} {6625p+tcode+7.5p} 0 {6875p+tcode-7.5p} 0 {6875p+tcode+7.5p} {vdd}
+ {7125p+tcode-7.5p} {vdd} {7125p+tcode+7.5p} 0 {7375p+tcode-7.5p} 0 {7375p+tcode+7.5p} {vdd}
+ {7625p+tcode-7.5p} {vdd} {7625p+tcode+7.5p} 0 {7875p+tcode-7.5p} 0 {7875p+tcode+7.5p} {vdd}
+ {8125p+tcode-7.5p} {vdd} {8125p+tcode+7.5p} 0 {8625p+tcode-7.5p} 0 {8625p+tcode+7.5p} {vdd}
+ {8875p+tcode-7.5p} {vdd} {8875p+tcode+7.5p} 0 {9125p+tcode-7.5p} 0 {9125p+tcode+7.5p} {vdd}
+ {9375p+tcode-7.5p} {vdd} {9375p+tcode+7.5p} 0 {9625p+tcode-7.5p} 0 {9625p+tcode+7.5p} {vdd}
+ {9875p+tcode-7.5p} {vdd} {9875p+tcode+7.5p} 0 {10125p+tcode-7.5p} 0 {10125p+tcode+7.5p} {vdd}
+ {10625p+tcode-7.5p} {vdd} {10625p+tcode+7.5p} 0 {10875p+tcode-7.5p} 0 {10875p+tcode+7.5p} {vdd}
+ {11125p+tcode-7.5p} {vdd} {11125p+tcode+7.5p} 0)
Rc0_2  cs0_2 code0_2 50
Vc1_0  cs1_0 0 PWL(0 0 {437.5p+tcode-7.5p} 0 {437.5p+tcode+7.5p} {vdd}
+ {937.5p+tcode-7.5p} {vdd} {937.5p+tcode+7.5p} 0 {1437.5p+tcode-7.5p} 0 {1437.5p+tcode+7.5p} {vdd}
+ {1937.5p+tcode-7.5p} {vdd} {1937.5p+tcode+7.5p} 0 {2437.5p+tcode-7.5p} 0 {2437.5p+tcode+7.5p} {vdd}
+ {2937.5p+tcode-7.5p} {vdd} {2937.5p+tcode+7.5p} 0 {3437.5p+tcode-7.5p} 0 {3437.5p+tcode+7.5p} {vdd}
+ {3937.5p+tcode-7.5p} {vdd} {3937.5p+tcode+7.5p} 0 {4437.5p+tcode-7.5p} 0 {4437.5p+tcode+7.5p} {vdd}
+ {4937.5p+tcode-7.5p} {vdd} {4937.5p+tcode+7.5p} 0 {5437.5p+tcode-7.5p} 0 {5437.5p+tcode+7.5p} {vdd}
+ {5937.5p+tcode-7.5p} {vdd} {5937.5p+tcode+7.5p} 0 {6437.5p+tcode-7.5p} 0 {6437.5p+tcode+7.5p} {vdd}
+ {6937.5p+tcode-7.5p} {vdd} {6937.5p+tcode+7.5p} 0 {7437.5p+tcode-7.5p} 0 {7437.5p+tcode+7.5p} {vdd}
+ {7937.5p+tcode-7.5p} {vdd} {7937.5p+tcode+7.5p} 0 {8437.5p+tcode-7.5p} 0 {8437.5p+tcode+7.5p} {vdd}
+ {8937.5p+tcode-7.5p} {vdd} {8937.5p+tcode+7.5p} 0 {9437.5p+tcode-7.5p} 0 {9437.5p+tcode+7.5p} {vdd}
+ {9937.5p+tcode-7.5p} {vdd} {9937.5p+tcode+7.5p} 0
+ {10437.5p+tcode-7.5p} 0 {10437.5p+tcode+7.5p} {vdd}
+ {10937.5p+tcode-7.5p} {vdd} {10937.5p+tcode+7.5p} 0)
Rc1_0  cs1_0 code1_0 50
Vc1_1  cs1_1 0 PWL(0 0 {937.5p+tcode-7.5p} 0 {937.5p+tcode+7.5p} {vdd}
+ {1937.5p+tcode-7.5p} {vdd} {1937.5p+tcode+7.5p} 0 {2937.5p+tcode-7.5p} 0 {2937.5p+tcode+7.5p} {vdd}
+ {3937.5p+tcode-7.5p} {vdd} {3937.5p+tcode+7.5p} 0 {4937.5p+tcode-7.5p} 0 {4937.5p+tcode+7.5p} {vdd}
+ {5937.5p+tcode-7.5p} {vdd} {5937.5p+tcode+7.5p} 0 {6937.5p+tcode-7.5p} 0 {6937.5p+tcode+7.5p} {vdd}
+ {7937.5p+tcode-7.5p} {vdd} {7937.5p+tcode+7.5p} 0 {8937.5p+tcode-7.5p} 0 {8937.5p+tcode+7.5p} {vdd}
+ {9937.5p+tcode-7.5p} {vdd} {9937.5p+tcode+7.5p} 0
+ {10937.5p+tcode-7.5p} 0 {10937.5p+tcode+7.5p} {vdd})
Rc1_1  cs1_1 code1_1 50
Vc1_2  cs1_2 0 PWL(0 {vdd} {437.5p+tcode-7.5p} {vdd} {437.5p+tcode+7.5p} 0
+ {687.5p+tcode-7.5p} 0 {687.5p+tcode+7.5p} {vdd} {937.5p+tcode-7.5p} {vdd} {937.5p+tcode+7.5p} 0
+ {1187.5p+tcode-7.5p} 0 {1187.5p+tcode+7.5p} {vdd} {1437.5p+tcode-7.5p} {vdd} {1437.5p+tcode+7.5p} 0
+ {1687.5p+tcode-7.5p} 0 {1687.5p+tcode+7.5p} {vdd} {2187.5p+tcode-7.5p} {vdd} {2187.5p+tcode+7.5p} 0
+ {2437.5p+tcode-7.5p} 0 {2437.5p+tcode+7.5p} {vdd} {2687.5p+tcode-7.5p} {vdd} {2687.5p+tcode+7.5p} 0
+ {2937.5p+tcode-7.5p} 0 {2937.5p+tcode+7.5p} {vdd} {3187.5p+tcode-7.5p} {vdd} {3187.5p+tcode+7.5p} 0
+ {3437.5p+tcode-7.5p} 0 {3437.5p+tcode+7.5p} {vdd} {3687.5p+tcode-7.5p} {vdd} {3687.5p+tcode+7.5p} 0
+ {4187.5p+tcode-7.5p} 0 {4187.5p+tcode+7.5p} {vdd} {4437.5p+tcode-7.5p} {vdd} {4437.5p+tcode+7.5p} 0
+ {4687.5p+tcode-7.5p} 0 {4687.5p+tcode+7.5p} {vdd} {4937.5p+tcode-7.5p} {vdd} {4937.5p+tcode+7.5p} 0
+ {5187.5p+tcode-7.5p} 0 {5187.5p+tcode+7.5p} {vdd} {5437.5p+tcode-7.5p} {vdd} {5437.5p+tcode+7.5p} 0
+ {5687.5p+tcode-7.5p} 0 {5687.5p+tcode+7.5p} {vdd} {6187.5p+tcode-7.5p} {vdd} {6187.5p+tcode+7.5p} 0
+ {6437.5p+tcode-7.5p} 0 {6437.5p+tcode+7.5p} {vdd} {6687.5p+tcode-7.5p} {vdd} {6687.5p+tcode+7.5p} 0
+ {6937.5p+tcode-7.5p} 0 {6937.5p+tcode+7.5p} {vdd} {7187.5p+tcode-7.5p} {vdd} {7187.5p+tcode+7.5p} 0
+ {7437.5p+tcode-7.5p} 0 {7437.5p+tcode+7.5p} {vdd} {7687.5p+tcode-7.5p} {vdd} {7687.5p+tcode+7.5p} 0
+ {8187.5p+tcode-7.5p} 0 {8187.5p+tcode+7.5p} {vdd} {8437.5p+tcode-7.5p} {vdd} {8437.5p+tcode+7.5p} 0
+ {8687.5p+tcode-7.5p} 0 {8687.5p+tcode+7.5p} {vdd} {8937.5p+tcode-7.5p} {vdd} {8937.5p+tcode+7.5p} 0
+ {9187.5p+tcode-7.5p} 0 {9187.5p+tcode+7.5p} {vdd} {9437.5p+tcode-7.5p} {vdd} {9437.5p+tcode+7.5p} 0
+ {9687.5p+tcode-7.5p} 0 {9687.5p+tcode+7.5p} {vdd}
+ {10187.5p+tcode-7.5p} {vdd} {10187.5p+tcode+7.5p} 0
+ {10437.5p+tcode-7.5p} 0 {10437.5p+tcode+7.5p} {vdd}
+ {10687.5p+tcode-7.5p} {vdd} {10687.5p+tcode+7.5p} 0
+ {10937.5p+tcode-7.5p} 0 {10937.5p+tcode+7.5p} {vdd}
+ {11187.5p+tcode-7.5p} {vdd} {11187.5p+tcode+7.5p} 0)
Rc1_2  cs1_2 code1_2 50
Vc2_0  cs2_0 0 PWL(0 {vdd} {500p+tcode-7.5p} {vdd} {500p+tcode+7.5p} 0
+ {1000p+tcode-7.5p} 0 {1000p+tcode+7.5p} {vdd} {1500p+tcode-7.5p} {vdd} {1500p+tcode+7.5p} 0
+ {2000p+tcode-7.5p} 0 {2000p+tcode+7.5p} {vdd} {2500p+tcode-7.5p} {vdd} {2500p+tcode+7.5p} 0
+ {3000p+tcode-7.5p} 0 {3000p+tcode+7.5p} {vdd} {3500p+tcode-7.5p} {vdd} {3500p+tcode+7.5p} 0
+ {4000p+tcode-7.5p} 0 {4000p+tcode+7.5p} {vdd} {4500p+tcode-7.5p} {vdd} {4500p+tcode+7.5p} 0
+ {5000p+tcode-7.5p} 0 {5000p+tcode+7.5p} {vdd} {5500p+tcode-7.5p} {vdd} {5500p+tcode+7.5p} 0
+ {6000p+tcode-7.5p} 0 {6000p+tcode+7.5p} {vdd} {6500p+tcode-7.5p} {vdd} {6500p+tcode+7.5p} 0
+ {7000p+tcode-7.5p} 0 {7000p+tcode+7.5p} {vdd} {7500p+tcode-7.5p} {vdd} {7500p+tcode+7.5p} 0
+ {8000p+tcode-7.5p} 0 {8000p+tcode+7.5p} {vdd} {8500p+tcode-7.5p} {vdd} {8500p+tcode+7.5p} 0
+ {9000p+tcode-7.5p} 0 {9000p+tcode+7.5p} {vdd} {9500p+tcode-7.5p} {vdd} {9500p+tcode+7.5p} 0
+ {10000p+tcode-7.5p} 0 {10000p+tcode+7.5p} {vdd} {10500p+tcode-7.5p} {vdd} {10500p+tcode+7.5p} 0
+ {11000p+tcode-7.5p} 0 {11000p+tcode+7.5p} {vdd})
Rc2_0  cs2_0 code2_0 50
Vc2_1  cs2_1 0 PWL(0 0 {500p+tcode-7.5p} 0 {500p+tcode+7.5p} {vdd}
+ {1500p+tcode-7.5p} {vdd} {1500p+tcode+7.5p} 0 {2500p+tcode-7.5p} 0 {2500p+tcode+7.5p} {vdd}
+ {3500p+tcode-7.5p} {vdd} {3500p+tcode+7.5p} 0 {4500p+tcode-7.5p} 0 {4500p+tcode+7.5p} {vdd}
+ {5500p+tcode-7.5p} {vdd} {5500p+tcode+7.5p} 0 {6500p+tcode-7.5p} 0 {6500p+tcode+7.5p} {vdd}
+ {7500p+tcode-7.5p} {vdd} {7500p+tcode+7.5p} 0 {8500p+tcode-7.5p} 0 {8500p+tcode+7.5p} {vdd}
+ {9500p+tcode-7.5p} {vdd} {9500p+tcode+7.5p} 0 {10500p+tcode-7.5p} 0 {10500p+tcode+7.5p} {vdd})
Rc2_1  cs2_1 code2_1 50
Vc2_2  cs2_2 0 PWL(0 {vdd} {500p+tcode-7.5p} {vdd} {500p+tcode+7.5p} 0
+ {750p+tcode-7.5p} 0 {750p+tcode+7.5p} {vdd} {1000p+tcode-7.5p} {vdd} {1000p+tcode+7.5p} 0
+ {1250p+tcode-7.5p} 0 {1250p+tcode+7.5p} {vdd} {1750p+tcode-7.5p} {vdd} {1750p+tcode+7.5p} 0
+ {2000p+tcode-7.5p} 0 {2000p+tcode+7.5p} {vdd} {2250p+tcode-7.5p} {vdd} {2250p+tcode+7.5p} 0
+ {2500p+tcode-7.5p} 0 {2500p+tcode+7.5p} {vdd} {2750p+tcode-7.5p} {vdd} {2750p+tcode+7.5p} 0
+ {3000p+tcode-7.5p} 0 {3000p+tcode+7.5p} {vdd} {3250p+tcode-7.5p} {vdd} {3250p+tcode+7.5p} 0
+ {3750p+tcode-7.5p} 0 {3750p+tcode+7.5p} {vdd} {4000p+tcode-7.5p} {vdd} {4000p+tcode+7.5p} 0
+ {4250p+tcode-7.5p} 0 {4250p+tcode+7.5p} {vdd} {4500p+tcode-7.5p} {vdd} {4500p+tcode+7.5p} 0
+ {4750p+tcode-7.5p} 0 {4750p+tcode+7.5p} {vdd} {5000p+tcode-7.5p} {vdd} {5000p+tcode+7.5p} 0
+ {5250p+tcode-7.5p} 0 {5250p+tcode+7.5p} {vdd} {5750p+tcode-7.5p} {vdd} {5750p+tcode+7.5p} 0
+ {6000p+tcode-7.5p} 0 {6000p+tcode+7.5p} {vdd} {6250p+tcode-7.5p} {vdd} {6250p+tcode+7.5p} 0
+ {6500p+tcode-7.5p} 0 {6500p+tcode+7.5p} {vdd} {6750p+tcode-7.5p} {vdd} {6750p+tcode+7.5p} 0
+ {7000p+tcode-7.5p} 0 {7000p+tcode+7.5p} {vdd} {7250p+tcode-7.5p} {vdd} {7250p+tcode+7.5p} 0
+ {7750p+tcode-7.5p} 0 {7750p+tcode+7.5p} {vdd} {8000p+tcode-7.5p} {vdd} {8000p+tcode+7.5p} 0
+ {8250p+tcode-7.5p} 0 {8250p+tcode+7.5p} {vdd} {8500p+tcode-7.5p} {vdd} {8500p+tcode+7.5p} 0
+ {8750p+tcode-7.5p} 0 {8750p+tcode+7.5p} {vdd} {9000p+tcode-7.5p} {vdd} {9000p+tcode+7.5p} 0
+ {9250p+tcode-7.5p} 0 {9250p+tcode+7.5p} {vdd} {9750p+tcode-7.5p} {vdd} {9750p+tcode+7.5p} 0
+ {10000p+tcode-7.5p} 0 {10000p+tcode+7.5p} {vdd} {10250p+tcode-7.5p} {vdd} {10250p+tcode+7.5p} 0
+ {10500p+tcode-7.5p} 0 {10500p+tcode+7.5p} {vdd} {10750p+tcode-7.5p} {vdd} {10750p+tcode+7.5p} 0
+ {11000p+tcode-7.5p} 0 {11000p+tcode+7.5p} {vdd} {11250p+tcode-7.5p} {vdd} {11250p+tcode+7.5p} 0)
Rc2_2  cs2_2 code2_2 50
Vc3_0  cs3_0 0 PWL(0 0 {562.5p+tcode-7.5p} 0 {562.5p+tcode+7.5p} {vdd}
+ {1062.5p+tcode-7.5p} {vdd} {1062.5p+tcode+7.5p} 0 {1562.5p+tcode-7.5p} 0 {1562.5p+tcode+7.5p} {vdd}
+ {2062.5p+tcode-7.5p} {vdd} {2062.5p+tcode+7.5p} 0 {2562.5p+tcode-7.5p} 0 {2562.5p+tcode+7.5p} {vdd}
+ {3062.5p+tcode-7.5p} {vdd} {3062.5p+tcode+7.5p} 0 {3562.5p+tcode-7.5p} 0 {3562.5p+tcode+7.5p} {vdd}
+ {4062.5p+tcode-7.5p} {vdd} {4062.5p+tcode+7.5p} 0 {4562.5p+tcode-7.5p} 0 {4562.5p+tcode+7.5p} {vdd}
+ {5062.5p+tcode-7.5p} {vdd} {5062.5p+tcode+7.5p} 0 {5562.5p+tcode-7.5p} 0 {5562.5p+tcode+7.5p} {vdd}
+ {6062.5p+tcode-7.5p} {vdd} {6062.5p+tcode+7.5p} 0 {6562.5p+tcode-7.5p} 0 {6562.5p+tcode+7.5p} {vdd}
+ {7062.5p+tcode-7.5p} {vdd} {7062.5p+tcode+7.5p} 0 {7562.5p+tcode-7.5p} 0 {7562.5p+tcode+7.5p} {vdd}
+ {8062.5p+tcode-7.5p} {vdd} {8062.5p+tcode+7.5p} 0 {8562.5p+tcode-7.5p} 0 {8562.5p+tcode+7.5p} {vdd}
+ {9062.5p+tcode-7.5p} {vdd} {9062.5p+tcode+7.5p} 0 {9562.5p+tcode-7.5p} 0 {9562.5p+tcode+7.5p} {vdd}
+ {10062.5p+tcode-7.5p} {vdd} {10062.5p+tcode+7.5p} 0
+ {10562.5p+tcode-7.5p} 0 {10562.5p+tcode+7.5p} {vdd}
+ {11062.5p+tcode-7.5p} {vdd} {11062.5p+tcode+7.5p} 0)
Rc3_0  cs3_0 code3_0 50
Vc3_1  cs3_1 0 PWL(0 {vdd} {1062.5p+tcode-7.5p} {vdd} {1062.5p+tcode+7.5p} 0
+ {2062.5p+tcode-7.5p} 0 {2062.5p+tcode+7.5p} {vdd} {3062.5p+tcode-7.5p} {vdd} {3062.5p+tcode+7.5p} 0
+ {4062.5p+tcode-7.5p} 0 {4062.5p+tcode+7.5p} {vdd} {5062.5p+tcode-7.5p} {vdd} {5062.5p+tcode+7.5p} 0
+ {6062.5p+tcode-7.5p} 0 {6062.5p+tcode+7.5p} {vdd} {7062.5p+tcode-7.5p} {vdd} {7062.5p+tcode+7.5p} 0
+ {8062.5p+tcode-7.5p} 0 {8062.5p+tcode+7.5p} {vdd} {9062.5p+tcode-7.5p} {vdd} {9062.5p+tcode+7.5p} 0
+ {10062.5p+tcode-7.5p} 0 {10062.5p+tcode+7.5p} {vdd}
+ {11062.5p+tcode-7.5p} {vdd} {11062.5p+tcode+7.5p} 0)
Rc3_1  cs3_1 code3_1 50
Vc3_2  cs3_2 0 PWL(0 {vdd} {562.5p+tcode-7.5p} {vdd} {562.5p+tcode+7.5p} 0
+ {812.5p+tcode-7.5p} 0 {812.5p+tcode+7.5p} {vdd} {1312.5p+tcode-7.5p} {vdd} {1312.5p+tcode+7.5p} 0
+ {1562.5p+tcode-7.5p} 0 {1562.5p+tcode+7.5p} {vdd} {1812.5p+tcode-7.5p} {vdd} {1812.5p+tcode+7.5p} 0
+ {2062.5p+tcode-7.5p} 0 {2062.5p+tcode+7.5p} {vdd} {2312.5p+tcode-7.5p} {vdd} {2312.5p+tcode+7.5p} 0
+ {2562.5p+tcode-7.5p} 0 {2562.5p+tcode+7.5p} {vdd} {2812.5p+tcode-7.5p} {vdd} {2812.5p+tcode+7.5p} 0
+ {3312.5p+tcode-7.5p} 0 {3312.5p+tcode+7.5p} {vdd} {3562.5p+tcode-7.5p} {vdd} {3562.5p+tcode+7.5p} 0
+ {3812.5p+tcode-7.5p} 0 {3812.5p+tcode+7.5p} {vdd} {4062.5p+tcode-7.5p} {vdd} {4062.5p+tcode+7.5p} 0
+ {4312.5p+tcode-7.5p} 0 {4312.5p+tcode+7.5p} {vdd} {4562.5p+tcode-7.5p} {vdd} {4562.5p+tcode+7.5p} 0
+ {4812.5p+tcode-7.5p} 0 {4812.5p+tcode+7.5p} {vdd} {5312.5p+tcode-7.5p} {vdd} {5312.5p+tcode+7.5p} 0
+ {5562.5p+tcode-7.5p} 0 {5562.5p+tcode+7.5p} {vdd} {5812.5p+tcode-7.5p} {vdd} {5812.5p+tcode+7.5p} 0
+ {6062.5p+tcode-7.5p} 0 {6062.5p+tcode+7.5p} {vdd} {6312.5p+tcode-7.5p} {vdd} {6312.5p+tcode+7.5p} 0
+ {6562.5p+tcode-7.5p} 0 {6562.5p+tcode+7.5p} {vdd} {6812.5p+tcode-7.5p} {vdd} {6812.5p+tcode+7.5p} 0
+ {7312.5p+tcode-7.5p} 0 {7312.5p+tcode+7.5p} {vdd} {7562.5p+tcode-7.5p} {vdd} {7562.5p+tcode+7.5p} 0
+ {7812.5p+tcode-7.5p} 0 {7812.5p+tcode+7.5p} {vdd} {8062.5p+tcode-7.5p} {vdd} {8062.5p+tcode+7.5p} 0
+ {8312.5p+tcode-7.5p} 0 {8312.5p+tcode+7.5p} {vdd} {8562.5p+tcode-7.5p} {vdd} {8562.5p+tcode+7.5p} 0
+ {8812.5p+tcode-7.5p} 0 {8812.5p+tcode+7.5p} {vdd} {9312.5p+tcode-7.5p} {vdd} {9312.5p+tcode+7.5p} 0
+ {9562.5p+tcode-7.5p} 0 {9562.5p+tcode+7.5p} {vdd} {9812.5p+tcode-7.5p} {vdd} {9812.5p+tcode+7.5p} 0
+ {10062.5p+tcode-7.5p} 0 {10062.5p+tcode+7.5p} {vdd}
+ {10312.5p+tcode-7.5p} {vdd} {10312.5p+tcode+7.5p} 0
+ {10562.5p+tcode-7.5p} 0 {10562.5p+tcode+7.5p} {vdd}
+ {10812.5p+tcode-7.5p} {vdd} {10812.5p+tcode+7.5p} 0)
Rc3_2  cs3_2 code3_2 50

* divider from ckb_1, so the word latches close in the middle of the clk4_0 data window
Xdiv   ckb_1 clk2 clk1 vdd 0 divider

* retimer and deserializer
Xret   code0_0 code0_1 code0_2 code1_0 code1_1 code1_2 code2_0 code2_1 code2_2 code3_0 code3_1
+ code3_2 ckb_0 ckb_1 ckb_2 ckb_3 clk2 word8_0 word8_1 word8_2 word8_3 word8_4 word8_5 word8_6
+ word8_7 word8_8 word8_9 word8_10 word8_11 word8_12 word8_13 word8_14 word8_15 word8_16 word8_17
+ word8_18 word8_19 word8_20 word8_21 word8_22 word8_23 vdd 0 retimer
Xdes   word8_0 word8_1 word8_2 word8_3 word8_4 word8_5 word8_6 word8_7 word8_8 word8_9 word8_10
+ word8_11 word8_12 word8_13 word8_14 word8_15 word8_16 word8_17 word8_18 word8_19 word8_20 word8_21
+ word8_22 word8_23 clk2 clk1 word16_0 word16_1 word16_2 word16_3 word16_4 word16_5 word16_6
+ word16_7 word16_8 word16_9 word16_10 word16_11 word16_12 word16_13 word16_14 word16_15 word16_16
+ word16_17 word16_18 word16_19 word16_20 word16_21 word16_22 word16_23 word16_24 word16_25
+ word16_26 word16_27 word16_28 word16_29 word16_30 word16_31 word16_32 word16_33 word16_34
+ word16_35 word16_36 word16_37 word16_38 word16_39 word16_40 word16_41 word16_42 word16_43
+ word16_44 word16_45 word16_46 word16_47 vdd 0 deserializer

* wire between blocks, logic input on every word16 bit
Cwc0_0 code0_0 0 {0.15f*wire*cscale}
Cwc0_1 code0_1 0 {0.15f*wire*cscale}
Cwc0_2 code0_2 0 {0.15f*wire*cscale}
Cwc1_0 code1_0 0 {0.15f*wire*cscale}
Cwc1_1 code1_1 0 {0.15f*wire*cscale}
Cwc1_2 code1_2 0 {0.15f*wire*cscale}
Cwc2_0 code2_0 0 {0.15f*wire*cscale}
Cwc2_1 code2_1 0 {0.15f*wire*cscale}
Cwc2_2 code2_2 0 {0.15f*wire*cscale}
Cwc3_0 code3_0 0 {0.15f*wire*cscale}
Cwc3_1 code3_1 0 {0.15f*wire*cscale}
Cwc3_2 code3_2 0 {0.15f*wire*cscale}
Cw8_0  word8_0 0 {0.15f*wire*cscale}
Cw8_1  word8_1 0 {0.15f*wire*cscale}
Cw8_2  word8_2 0 {0.15f*wire*cscale}
Cw8_3  word8_3 0 {0.15f*wire*cscale}
Cw8_4  word8_4 0 {0.15f*wire*cscale}
Cw8_5  word8_5 0 {0.15f*wire*cscale}
Cw8_6  word8_6 0 {0.15f*wire*cscale}
Cw8_7  word8_7 0 {0.15f*wire*cscale}
Cw8_8  word8_8 0 {0.15f*wire*cscale}
Cw8_9  word8_9 0 {0.15f*wire*cscale}
Cw8_10 word8_10 0 {0.15f*wire*cscale}
Cw8_11 word8_11 0 {0.15f*wire*cscale}
Cw8_12 word8_12 0 {0.15f*wire*cscale}
Cw8_13 word8_13 0 {0.15f*wire*cscale}
Cw8_14 word8_14 0 {0.15f*wire*cscale}
Cw8_15 word8_15 0 {0.15f*wire*cscale}
Cw8_16 word8_16 0 {0.15f*wire*cscale}
Cw8_17 word8_17 0 {0.15f*wire*cscale}
Cw8_18 word8_18 0 {0.15f*wire*cscale}
Cw8_19 word8_19 0 {0.15f*wire*cscale}
Cw8_20 word8_20 0 {0.15f*wire*cscale}
Cw8_21 word8_21 0 {0.15f*wire*cscale}
Cw8_22 word8_22 0 {0.15f*wire*cscale}
Cw8_23 word8_23 0 {0.15f*wire*cscale}
Cw16_0  word16_0 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_1  word16_1 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_2  word16_2 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_3  word16_3 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_4  word16_4 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_5  word16_5 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_6  word16_6 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_7  word16_7 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_8  word16_8 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_9  word16_9 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_10 word16_10 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_11 word16_11 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_12 word16_12 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_13 word16_13 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_14 word16_14 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_15 word16_15 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_16 word16_16 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_17 word16_17 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_18 word16_18 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_19 word16_19 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_20 word16_20 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_21 word16_21 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_22 word16_22 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_23 word16_23 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_24 word16_24 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_25 word16_25 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_26 word16_26 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_27 word16_27 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_28 word16_28 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_29 word16_29 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_30 word16_30 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_31 word16_31 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_32 word16_32 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_33 word16_33 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_34 word16_34 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_35 word16_35 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_36 word16_36 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_37 word16_37 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_38 word16_38 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_39 word16_39 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_40 word16_40 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_41 word16_41 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_42 word16_42 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_43 word16_43 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_44 word16_44 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_45 word16_45 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_46 word16_46 0 {0.15f*wire*cscale+0.5f*cscale}
Cw16_47 word16_47 0 {0.15f*wire*cscale+0.5f*cscale}
Cwclk2 clk2 0 {2f*wire*cscale}
Cwclk1 clk1 0 {2f*wire*cscale}


.control
tran 1p 11.3n 0 1p uic

* Every figure starts as a failure and is printed only from measures that
* succeeded, because a failed measure keeps the old value of its name.
let half = 0.5*v(vdd)[0]
let tend = time[length(time)-1]
let finished = 0
if tend gt 11.2887e-9
  let finished = 1
end
let words_checked = 0
let word_errors = 999
let code_errors = 999
let bad_levels = 999
let alignment = -1
let clk2_duty = -1
let clk1_duty = -1

* duty cycles from two edges each, after start-up
if finished gt 0
  let t2r = -1
  let t2f = -1
  let t2n = -1
  meas tran t2r when v(clk2)=$&half rise=1 td=2.5n
  meas tran t2f when v(clk2)=$&half fall=1 td=$&t2r
  meas tran t2n when v(clk2)=$&half rise=1 td=$&t2f
  if t2r gt 2.5e-9 & t2f gt t2r & t2n gt t2f
    let clk2_duty = (t2f-t2r)/(t2n-t2r)
  end
  let t1r = -1
  let t1f = -1
  let t1n = -1
  meas tran t1r when v(clk1)=$&half rise=1 td=2.5n
  meas tran t1f when v(clk1)=$&half fall=1 td=$&t1r
  meas tran t1n when v(clk1)=$&half rise=1 td=$&t1f
  if t1r gt 2.5e-9 & t1f gt t1r & t1n gt t1f
    let clk1_duty = (t1f-t1r)/(t1n-t1r)
  end
end

* word16 read half a clk1 period after each rising edge from 2.5 ns on
let codes = vector(256)
let nwords = 0
let bad = 0
let tedge = 2.5e-9
let more = finished
while more gt 0
  let tnext = -1
  meas tran tnext when v(clk1)=$&half rise=1 td=$&tedge
  let tread = tnext + 0.5e-9
  if tnext gt tedge & tread lt tend - 20e-12 & nwords lt 16
    let j = 0
    foreach k 0 3 6 9 12 15 18 21 24 27 30 33 36 39 42 45
      let k1 = $k + 1
      let k2 = $k + 2
      let v0 = 0
      let v1 = 0
      let v2 = 0
      meas tran v0 find v(word16_$k) at=$&tread
      meas tran v1 find v(word16_$&k1) at=$&tread
      meas tran v2 find v(word16_$&k2) at=$&tread
      let bad = bad + (abs(v0-half) lt 0.3*half) + (abs(v1-half) lt 0.3*half) + (abs(v2-half) lt 0.3*half)
      let codes[16*nwords+j] = (v0 gt half) + 2*(v1 gt half) + 4*(v2 gt half)
      let j = j + 1
    end
    let nwords = nwords + 1
    let tedge = tnext + 10e-12
  else
    let more = 0
  end
end

* symbol n carries (n + floor(n/8)) mod 8, period 64; find n at the first code
if nwords gt 0
  let best = -1
  let bestmatch = -1
  let n0 = 0
  while n0 lt 64
    let match = 0
    let j = 0
    while j lt 16
      let n = n0 + j
      let want = (n + floor(n/8)) % 8
      let got = codes[j]
      let match = match + (got eq want)
      let j = j + 1
    end
    if match gt bestmatch
      let bestmatch = match
      let best = n0
    end
    let n0 = n0 + 1
  end
  let alignment = best
  let word_errors = 0
  let code_errors = 0
  let w = 0
  while w lt nwords
    let wrong = 0
    let j = 0
    while j lt 16
      let n = best + 16*w + j
      let want = (n + floor(n/8)) % 8
      let got = codes[16*w+j]
      let wrong = wrong + (got ne want)
      let j = j + 1
    end
    let code_errors = code_errors + wrong
    let word_errors = word_errors + (wrong gt 0)
    let w = w + 1
  end
  let words_checked = nwords
  let bad_levels = bad
end

echo "sim_finished = $&finished"
echo "words_checked = $&words_checked"
echo "word_errors = $&word_errors"
echo "code_errors = $&code_errors"
echo "bad_levels = $&bad_levels"
echo "alignment = $&alignment"
echo "clk2_duty = $&clk2_duty"
echo "clk1_duty = $&clk1_duty"

.endc

.end
