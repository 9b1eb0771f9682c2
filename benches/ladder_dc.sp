hibtherm trim ladder tap ratio at slope codes 0, 32 and 63

* supply
Vdd vdda 0 {vdd}
.csparam vdd={vdd}

* One ladder for each code. The ladder top is fed with about 1 uA through 1.1 MOhm,
* near the loop current, and the tap carries the gate of an OTA input device.
Vfeed feed 0 {vdd}
Vlow low 0 0

Rfeed0 feed top0 1.1meg
Xcode0 vdda 0 top0 tap0 s0_0 s1_0 s2_0 s3_0 s4_0 s5_0 trim_ladder
Rs0_0 low s0_0 1k
Rs1_0 low s1_0 1k
Rs2_0 low s2_0 1k
Rs3_0 low s3_0 1k
Rs4_0 low s4_0 1k
Rs5_0 low s5_0 1k
XMload0 vdda tap0 vdda vdda sg13_lv_pmos w=2u l=1u ng=1

Rfeed32 feed top32 1.1meg
Xcode32 vdda 0 top32 tap32 s0_32 s1_32 s2_32 s3_32 s4_32 s5_32 trim_ladder
Rs0_32 low s0_32 1k
Rs1_32 low s1_32 1k
Rs2_32 low s2_32 1k
Rs3_32 low s3_32 1k
Rs4_32 low s4_32 1k
Rs5_32 feed s5_32 1k
XMload32 vdda tap32 vdda vdda sg13_lv_pmos w=2u l=1u ng=1

Rfeed63 feed top63 1.1meg
Xcode63 vdda 0 top63 tap63 s0_63 s1_63 s2_63 s3_63 s4_63 s5_63 trim_ladder
Rs0_63 feed s0_63 1k
Rs1_63 feed s1_63 1k
Rs2_63 feed s2_63 1k
Rs3_63 feed s3_63 1k
Rs4_63 feed s4_63 1k
Rs5_63 feed s5_63 1k
XMload63 vdda tap63 vdda vdda sg13_lv_pmos w=2u l=1u ng=1

.control
save v(top0) v(tap0) v(top32) v(tap32) v(top63) v(tap63)
op

* ratios against R_tap(code)/R_top = (0.77 + 0.0086 code)/(0.77 + 0.0086 * 64)
let ratio0 = v(tap0)/v(top0)
let ratio32 = v(tap32)/v(top32)
let ratio63 = v(tap63)/v(top63)
let errors = vector(3)
let errors[0] = 100*abs(ratio0/(0.77/1.3204) - 1)
let errors[1] = 100*abs(ratio32/((0.77 + 0.0086*32)/1.3204) - 1)
let errors[2] = 100*abs(ratio63/((0.77 + 0.0086*63)/1.3204) - 1)
let ratio_error_pct = vecmax(errors)
let feed_ua = 1e6*(vdd - v(top32))/1.1e6
print ratio0 ratio32 ratio63 feed_ua
print ratio_error_pct
.endc

.end
