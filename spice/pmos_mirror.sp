* cascoded PMOS mirror

.subckt pmos_mirror vdda vssa pg iloop iosc icmp iota ielem

* cascode bias branch
* The feed copies a fifth of a unit into the NMOS pair, which pulls that current through the
* replica stack. XMBR is a main unit at a fifth of its width, so it runs at the legs' own
* current density, but its gate sits on pc and it works in triode. XMBC is long and narrow,
* so pc sits lower than a plain cascode copy would put it. Each main device then keeps its
* own saturation voltage plus 54 to 112 mV over the corners, and that tracks the current.
XMBM nb pg vdda vdda sg13_lv_pmos w=1.2u l=12u ng=1    ; a fifth of a unit, 0.2 uA
XMBN1 nb nb vssa vssa sg13_lv_nmos w=1u l=4u ng=1      ; long, so the pair copies 0.2 uA closely
XMBN2 pc nb vssa vssa sg13_lv_nmos w=1u l=4u ng=1
XMBR r pc vdda vdda sg13_lv_pmos w=1.2u l=12u ng=1     ; main unit's density
XMBC pc pc r vdda sg13_lv_pmos w=0.3u l=6u ng=1        ; 0.3/3 um left 23 mV of margin at slow_cold, 0.3/8 um 80 mV

* element leg, 0.2 of the loop current
* No cascode here, because the element's follower lifts its drain to about 0.8 V at ss and
* -40 C. The long channel keeps its current from following VDDA.
XMME ielem pg vdda vdda sg13_lv_pmos w=1.2u l=12u ng=1   ; a fifth of a unit

* ladder leg
* The main units are long and at a low gm/ID for about 50 times less flicker power than a
* 6/1 um unit. The ladder and oscillator legs reach the count at full weight.
XMML yl pg vdda vdda sg13_lv_pmos w=6u l=12u ng=1      ; unit, gm/ID near 8.4 /V at tt
XMCL iloop pc yl vdda sg13_lv_pmos w=8u l=1u ng=1      ; cascode, moderate inversion

* oscillator leg, matched to the ladder leg
XMMO yo pg vdda vdda sg13_lv_pmos w=6u l=12u ng=1
XMCO iosc pc yo vdda sg13_lv_pmos w=8u l=1u ng=1

* comparator leg, three units
XMMC1 yc pg vdda vdda sg13_lv_pmos w=6u l=12u ng=1
XMMC2 yc pg vdda vdda sg13_lv_pmos w=6u l=12u ng=1
XMMC3 yc pg vdda vdda sg13_lv_pmos w=6u l=12u ng=1
XMCC1 icmp pc yc vdda sg13_lv_pmos w=8u l=1u ng=1
XMCC2 icmp pc yc vdda sg13_lv_pmos w=8u l=1u ng=1
XMCC3 icmp pc yc vdda sg13_lv_pmos w=8u l=1u ng=1

* OTA bias leg
XMMA ya pg vdda vdda sg13_lv_pmos w=6u l=12u ng=1
XMCA iota pc ya vdda sg13_lv_pmos w=8u l=1u ng=1

.ends pmos_mirror
