* converter start-up

.subckt vi_startup vdda vssa en pg top

* hold the mirror off while disabled
XMHOLD pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XMDP d en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* sense the mirror current against a weak sink
* The sink is four long devices in series, so that it stays well below the smallest loop
* current (about 0.5 uA at ss, -40 C, code 63) and the detector releases at every corner.
XMSNS d pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
XMREF1 d en r1 vssa sg13_lv_nmos w=0.15u l=20u ng=1
XMREF2 r1 en r2 vssa sg13_lv_nmos w=0.15u l=20u ng=1
XMREF3 r2 en r3 vssa sg13_lv_nmos w=0.15u l=20u ng=1
XMREF4 r3 en vssa vssa sg13_lv_nmos w=0.15u l=20u ng=1

* invert the detector
XMIP db d vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIN db d vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* pull pg down while the loop is empty
XMPD1 pg db p1 vssa sg13_lv_nmos w=0.3u l=1u ng=1
XMPD2 p1 en vssa vssa sg13_lv_nmos w=0.3u l=1u ng=1

* wire load estimates
CWD d vssa 2f
CWDB db vssa 2f
CWP1 p1 vssa 1f
CWR r2 vssa 1f
CWEN en vssa 3f
.ends vi_startup
