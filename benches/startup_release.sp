hibtherm converter start-up release time after en

* supply and enable, en through a logic driver's resistance
VDDA vdda 0 {vdd}
.csparam vdd={vdd}
Ven en_src 0 pwl(0 0 200n 0 203n {vdd})
Ren en_src en 1k
Cen en 0 20f

Xdut vdda 0 en pg top vi_startup

* pg loaded by one mirror unit, and by the other mirror gates and the OTA's Miller capacitor
XMunit pg pg vdda vdda sg13_lv_pmos w=6u l=1u ng=1
.param cpg=4p
Cpg pg 0 {cpg}

* ladder top, a few hundred kOhm to VSSA
Rtop top 0 200k

.control
save v(en) v(pg) v(top) v(xdut.released)
tran 1n 8u 0 5n

* time from en rising to released rising, both through VDDA/2
let half = vdd/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_released when v(xdut.released)=$&half rise=1
meas tran pg_hold find v(pg) at=190n
meas tran pg_released find v(pg) when v(xdut.released)=$&half rise=1
let release_us = (t_released - t_en)/1u
print release_us pg_hold pg_released
.endc

.end
