hibtherm converter OTA open-loop DC gain and offset at the loop's operating point

* supply, enable and bias
Vdd vdda 0 {vdd}
.csparam vdd={vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
* The mirror's 1 uA copy is fed through 750 kOhm from the supply.
Rbias vdda iota 750k

* inputs near vsense, through the element's and the ladder's source impedance
Vinn inn_src 0 0.07
Rinn inn_src inn 20k
Vinp inp_src 0 0.07
Rinp inp_src inp 50k

Xota vdda 0 inp inn out iota en vi_ota

* pg load, about the 40 um2 of mirror gates
XMpg vdda out vdda vdda sg13_lv_pmos w=6u l=6u ng=1

.control
save v(out) v(inp) v(inn)

* find the input that puts out at the mirror's pg level, then sweep finely around it
let level = vdd - 0.4
dc Vinp 0.06 0.08 50u
meas dc coarse find v(inp) when v(out)=$&level
let low = coarse - 200u
let high = coarse + 200u
dc Vinp $&low $&high 0.5u
let gain = deriv(v(out))
let input = v(inp) - v(inn)
meas dc slope find gain when v(out)=$&level
meas dc offset find input when v(out)=$&level
let gain_db = db(slope)
let offset_mv = 1000*offset
print gain_db offset_mv
.endc

.end
