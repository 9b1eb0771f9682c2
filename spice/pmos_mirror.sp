* cascoded PMOS mirror

.subckt pmos_mirror vdda pg pc iloop iosc icmp iota ielem

* element leg sets the cascode bias
* The element leg's cascode is diode-connected through a short rppd link, so pc follows the element node and every cascode source sits at this replica's voltage. The link carries only gate leakage.
XMME ye pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCE ielem pc ye vdda sg13_lv_pmos w=0.6u l=1u ng=1
XRPC ielem pc vdda rppd w=0.5u l=0.5u

* ladder leg
XMML yl pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCL iloop pc yl vdda sg13_lv_pmos w=0.6u l=1u ng=1

* oscillator leg, matched to the ladder leg
XMMO yo pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCO iosc pc yo vdda sg13_lv_pmos w=0.6u l=1u ng=1

* comparator leg, three units
XMMC1 yc pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMMC2 yc pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMMC3 yc pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCC1 icmp pc yc vdda sg13_lv_pmos w=0.6u l=1u ng=1
XMCC2 icmp pc yc vdda sg13_lv_pmos w=0.6u l=1u ng=1
XMCC3 icmp pc yc vdda sg13_lv_pmos w=0.6u l=1u ng=1

* OTA bias leg
XMMA ya pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCA iota pc ya vdda sg13_lv_pmos w=0.6u l=1u ng=1

* wire load estimates
CWPG pg vdda 10f
CWPC pc vdda 5f
CWYE ye vdda 2f
CWYL yl vdda 2f
CWYO yo vdda 2f
CWYC yc vdda 3f
CWYA ya vdda 2f
.ends pmos_mirror
