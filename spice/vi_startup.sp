* converter start-up

.subckt vi_startup vdda vssa en pg top

* enable inverter
XMEP enb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1      ; minimum logic
XMEN enb en vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold the mirror off while disabled
XMHOLD pg en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1      ; lifts pg with the Miller capacitor in about 10 ns

* time the hold
* The element's charge and the OTA's recovery both go at a rate set by the hold current,
* so the timer integrates a copy of that current instead of a fixed one.
XMSNS d pg vdda vdda sg13_lv_pmos w=0.3u l=10u ng=1        ; 1/200 of a mirror unit, releases 0.6 to 3.6 us after en
XCD d vssa cap_cmim w=11.5u l=11.5u                          ; 0.2 pF
XMCLR d enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1     ; minimum logic, clears 0.2 pF within 10 ns

* release once d passes the inverter's threshold
* Nothing discharges d while en is high, so d only rises and the release cannot undo itself.
* A keeper on d, and a longer inverter chain, made the converter's operating point fail to
* solve at ss, -40 C.
XMIP db d vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1        ; weak, limits the crossing current while d creeps up
XMIN db d vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRP released db vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ; minimum logic
XMRN released db vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* pull pg down until released
XMPD1 pg db p1 vssa sg13_lv_nmos w=0.3u l=2u ng=1          ; holds the loop at 3 to 6 uA until the OTA takes over
XMPD2 p1 en vssa vssa sg13_lv_nmos w=0.3u l=2u ng=1

* damp pg until released
* While the OTA's output stage is cut off, pg, pb and the OTA's output PMOS form a loop that
* rang when a current sink alone set pg, and the element current fell to about zero in the
* first 0.1 us.
XMDAMP diode released vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ; switch, a few mV of drop
XMDIODE pg pg diode vdda sg13_lv_pmos w=6u l=1u ng=1       ; a mirror unit, so its gm matches one leg

* load the ladder top until released
* The load keeps the tap below vsense during the hold, so the OTA's output stage is on and
* regulating at 8 to 16 times the loop current when the hold ends, and the loop slews down to
* its operating point. Released with that stage cut off, pg overshot and the loop stayed near
* zero current for more than 10 us.
XRLOAD top load vssa rppd w=1u l=26u                         ; about 10 kOhm with the switch
XMLOAD load db vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1   ; short and narrow, 0.4 nA of leakage off top at ff, 110 C
.ends vi_startup
