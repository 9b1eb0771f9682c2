* cascoded PMOS mirror

.subckt pmos_mirror vdda vssa pg iloop iosc icmp iota ielem

* cascode bias branch
* pc hangs from VDDA through two diodes, so every main device keeps about Vsg(XMBD1) of
* source-drain voltage (about 0.3 V at ss, -40 C, 1.08 V) on any supply. The branch is fed
* from an uncascoded leg, so pc is pulled down as soon as the start-up opens pg.
XMBM nb pg vdda vdda sg13_lv_pmos w=1.2u l=1u ng=1
XMBN1 nb nb vssa vssa sg13_lv_nmos w=1u l=2u ng=1
XMBN2 pc nb vssa vssa sg13_lv_nmos w=1u l=2u ng=1
XMBD1 bx bx vdda vdda sg13_lv_pmos w=12u l=1u ng=2     ; deep in weak inversion, sets the main devices' headroom
XMBD2 pc pc bx vdda sg13_lv_pmos w=0.8u l=0.5u ng=1    ; the cascodes' density, so their sources sit at bx

* element leg, 0.2 of the loop current
* No cascode here, because the element's follower lifts its drain to about 0.8 V at ss and -40 C.
XMME ielem pg vdda vdda sg13_lv_pmos w=4u l=4u ng=1

* ladder leg
XMML yl pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCL iloop pc yl vdda sg13_lv_pmos w=4u l=0.5u ng=1

* oscillator leg, matched to the ladder leg
XMMO yo pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCO iosc pc yo vdda sg13_lv_pmos w=4u l=0.5u ng=1

* comparator leg, three units
XMMC1 yc pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMMC2 yc pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMMC3 yc pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCC1 icmp pc yc vdda sg13_lv_pmos w=4u l=0.5u ng=1
XMCC2 icmp pc yc vdda sg13_lv_pmos w=4u l=0.5u ng=1
XMCC3 icmp pc yc vdda sg13_lv_pmos w=4u l=0.5u ng=1

* OTA bias leg
XMMA ya pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMCA iota pc ya vdda sg13_lv_pmos w=4u l=0.5u ng=1

.ends pmos_mirror
