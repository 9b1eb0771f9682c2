hibtherm comparator trip delay on the oscillator ramp

* supply and the 3 uA bias leg
Vdd vdda 0 {vdd}
.csparam vdd={vdd}
Ibias vdda icmp 3u

* vref through the reference's source impedance
Vref vref_drive 0 0.5
Rref vref_drive inn 10k
Cref inn 0 10p

* timing capacitor ramp at 1 V/us, 1 uA into about 1 pF
Vramp inp 0 PWL(0 0.2 100n 0.2 500n 0.6)

Xcmp vdda 0 inp inn out icmp comparator

* level buffer input inverter, the trip wire and the gates on inb
XMN1 inb out 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP1 inb out vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
Ctrip out 0 2f
Cinb inb 0 5f

* a copy of the inverter for its threshold
XMN2 test_out test_in 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP2 test_out test_in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
Vtest test_in 0 0

.control
save v(inp) v(inn) v(out) v(test_in) v(test_out)

* find the inverter threshold where its output equals its input
dc Vtest 0 $&vdd 1m
let balance = v(test_out) - v(test_in)
meas dc threshold find v(test_in) when balance=0
set level = $&threshold

* ramp inp through vref and time out against the threshold
tran 0.05n 500n 0 0.1n
meas tran t_cross when v(inp)=v(inn) rise=1
meas tran t_trip when v(out)=$level rise=1
let trip_delay_ns = 1e9*(t_trip - t_cross)
let threshold_v = $level
print threshold_v trip_delay_ns
.endc

.end
