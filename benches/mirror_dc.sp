hibtherm pmos mirror copy error of the oscillator leg against the ladder leg

* supply
Vdd vdda 0 {vdd}

* pg from a unit diode fed through a resistor, trimmed below to 1 uA in the ladder leg
XMR pg pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
Rref pg 0 700k

Xmirror vdda 0 pg iloop iosc icmp iota ielem pmos_mirror

* ladder leg into about its ladder resistance, near 0.1 V
Vloop iloop loop 0
Rloop loop 0 100k

* oscillator leg held along the capacitor's ramp
Vosc iosc 0 0.2

* comparator and OTA bias diodes, element near its operating point
XMC icmp icmp 0 0 sg13_lv_nmos w=3u l=1u ng=3
XMA iota iota 0 0 sg13_lv_nmos w=4u l=2u ng=2
Relem ielem 0 3.3meg

.control
save i(Vloop) i(Vosc) v(iloop) v(pg)

* scale the feed resistor twice so that the ladder leg carries 1 uA
op
let feed = @rref[resistance]*i(Vloop)/1u
alter rref = $&feed
op
let feed = @rref[resistance]*i(Vloop)/1u
alter rref = $&feed

* sweep the oscillator leg over the ramp
dc Vosc 0.2 0.55 0.05
let error = 100*(i(Vosc) - i(Vloop))/i(Vloop)
let worst_error_pct = vecmax(abs(error))
let iloop_ua = mean(i(Vloop))/1u
let vloop = mean(v(iloop))
let vpg = mean(v(pg))
print iloop_ua vloop vpg worst_error_pct
print error
.endc

.end
