hibtherm PTAT element in the closed converter loop, -40 to 110 C
.include $ROOT/spice/relax_osc.sp

* The element stays in the closed loop at mid code, so its current follows
* the ladder current over temperature.
.param code=32
.csparam vdd={vdd}

* supply, enable and reference
VDDA vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Cen en 0 1p
Vref vref_src 0 0.5
Rref vref_src vref 10k
Cref vref 0 2p

* slope code
Vs0 s0_src 0 {vdd*(code-2*floor(code/2))}
Vs1 s1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vs2 s2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vs3 s3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vs4 s4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vs5 s5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rs0 s0_src s0 1k
Rs1 s1_src s1 1k
Rs2 s2_src s2 1k
Rs3 s3_src s3 1k
Rs4 s4_src s4 1k
Rs5 s5_src s5 1k

* converter with ammeters on the element's pins and the ladder leg
Xelement ielem vsense vss_el ptat_element
Vas vss_el 0 0
Xota vdda 0 tap inn_ota pg iota en vi_ota
Van inn_ota vsense 0
Xladder vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda pg pc top_m iosc icmp iota ielem_m pmos_mirror
Val top_m top 0
Vae ielem_m ielem 0

* oscillator, the next stage of iosc and icmp
Xoscillator vdda 0 iosc icmp vref osc_out relax_osc
Cosc osc_out 0 10f

* wire load estimates of hibtherm_analog
Cw_vsense vsense 0 5f
Cw_tap tap 0 5f
Cw_pg pg 0 10f
Cw_top top 0 5f
Cw_iosc iosc 0 5f
Cw_icmp icmp 0 5f

* Tolerances for this DC bench: the line error is a difference of tens of
* microvolts and the balance compares pA with an 0.8 uA element current, so
* the sign-off's reltol of 1e-4 (about 10 uV on vsense) is too coarse here.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
save v(vsense) v(tap) i(vae) i(vas) i(van) i(val)
* 1 K steps, so that -40, 27, 30, 90 and 110 C are sweep points
dc temp -40 110 1
let t = "temp-sweep"
let k_m40 = 0
let k_27 = 67
let k_30 = 70
let k_90 = 130
let k_110 = 150

* the sweep points must be the temperatures named above
let grid_error_k = abs(t[k_m40] + 40) + abs(t[k_27] - 27) + abs(t[k_30] - 30) + abs(t[k_90] - 90) + abs(t[k_110] - 110)
print grid_error_k

let vs = v(vsense)
let vsense_m40_mv = 1e3 * vs[k_m40]
let vsense_27_mv = 1e3 * vs[k_27]
let vsense_110_mv = 1e3 * vs[k_110]
print vsense_m40_mv vsense_27_mv vsense_110_mv

* straight line through the 30 and 90 C values, error in kelvin of its slope
let slope_uv_per_k = 1e6 * (vs[k_90] - vs[k_30]) / (t[k_90] - t[k_30])
let line_error = (vs - vs[k_30]) / ((vs[k_90] - vs[k_30]) / (t[k_90] - t[k_30])) - (t - t[k_30])
let line_error_m40_c = line_error[k_m40]
let line_error_110_c = line_error[k_110]
let line_error_max_c = vecmax(abs(line_error))
print slope_uv_per_k line_error_m40_c line_error_110_c line_error_max_c

* loop and element currents
let iloop_27_ua = 1e6 * i(val)[k_27]
let ielem_m40_ua = 1e6 * i(vae)[k_m40]
let ielem_110_ua = 1e6 * i(vae)[k_110]
let tap_error_27_mv = 1e3 * (v(tap)[k_27] - vs[k_27])
let elem_to_ladder_m40_pct = 100 * (i(vae)[k_m40] / i(val)[k_m40] - 1)
print iloop_27_ua ielem_m40_ua ielem_110_ua tap_error_27_mv elem_to_ladder_m40_pct

* DR-5 current balance at -40 C, from the pins
* into ielem: I(M1) plus the gate currents of M1 and M2
* out of vssa: I(M2) plus the bulk currents of M1 and M2
* from inn: the OTA input's gate current onto vsense
let ielem_pin_m40_na = 1e9 * i(vae)[k_m40]
let vssa_pin_m40_na = 1e9 * i(vas)[k_m40]
let inn_m40_pa = 1e12 * i(van)[k_m40]
let balance_pct = 100 * (i(vas)[k_m40] - i(vae)[k_m40]) / i(vae)[k_m40]
let inn_share_pct = 100 * i(van)[k_m40] / i(vae)[k_m40]
print ielem_pin_m40_na vssa_pin_m40_na inn_m40_pa balance_pct inn_share_pct
.endc
.end
