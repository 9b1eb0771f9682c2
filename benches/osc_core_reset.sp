hibtherm timing capacitor reset

* supply, rst edge as the level buffer drives it
VDDA vdda 0 {vdd}
Vrst rst 0 pulse(0 {vdd} 2n 0.1n 0.1n 20n 100n)

* loop current keeps charging the capacitor through the reset
Iosc vdda cap 1u

Xdut 0 cap rst osc_core

* rst against half the supply
Bmid mid 0 V=v(rst)-v(vdda)/2

.ic v(cap)=0.505

.control
save v(cap) v(mid)
tran 5p 12n
meas tran t_discharge trig v(mid) val=0 rise=1 targ v(cap) val=1m fall=1
meas tran v_end find v(cap) at=12n
let discharge_ns = t_discharge/1n
let residual_mv = v_end/1m
print discharge_ns residual_mv
.endc

.end
