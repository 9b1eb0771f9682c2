hibtherm converter operating point at the mid code
.include $ROOT/spice/relax_osc.sp

.param code=32
.param iref=1u

* supply, enable and reference
Vdd vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Cen en 0 20f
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

* converter as in hibtherm_analog, an ammeter in every mirror leg
Xelement ielem vsense 0 ptat_element
Xota vdda 0 tap vsense pg iota en vi_ota
Xladder vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda pg pc top_m iosc_m icmp_m iota_m ielem_m pmos_mirror
Vloop top_m top 0
Velem ielem_m ielem 0
Vota iota_m iota 0
Vosc iosc_m iosc 0
Vcmp icmp_m icmp 0

* oscillator load on its own ammeter
Vosc_supply vdda vdda_osc 0
Xoscillator vdda_osc 0 iosc icmp vref osc_out relax_osc
Cpin osc_out 0 10f

* wire load estimates of hibtherm_analog
Cw_vsense vsense 0 5f
Cw_tap tap 0 5f
Cw_pg pg 0 10f
Cw_top top 0 5f
Cw_iosc iosc 0 5f
Cw_icmp icmp 0 5f

* second ladder at the same code for R_tap, on its own supply to keep it out of the total
Vdd_ref vdda_ref 0 {vdd}
Iref 0 ref_top {iref}
Xreference vdda_ref 0 ref_top ref_tap s0 s1 s2 s3 s4 s5 trim_ladder

.control
save v(tap) v(vsense) v(ref_tap) v(pg) v(pc) i(vdd) i(vosc_supply) i(vloop) i(velem) i(vota) i(vosc) i(vcmp)

* feed the reference ladder with the loop current, then solve again
op
let iloop_first = i(vloop)
alterparam iref = $&iloop_first
reset
set before = $curplot
op
strcmp same $curplot $before
if $same = 0
  echo "the second operating point did not run, so nothing is printed"
  quit
end
let iref_a = @iref[dc]

* DR-1 check
let tap_error_mv = (v(tap) - v(vsense)) * 1e3
let vsense_mv = v(vsense) * 1e3
let r_tap_kohm = v(ref_tap) / iref_a / 1e3
let ladder_ratio_pct = (i(vloop) * v(ref_tap) / iref_a / v(vsense) - 1) * 100

* branch currents
* The oscillator rests at its balanced point, where the level buffer conducts, so its supply
* current here is not the average while converting. The sensor bench measures that average.
let iloop_ua = i(vloop) * 1e6
let ielem_ua = i(velem) * 1e6
let iota_ua = i(vota) * 1e6
let iosc_ua = i(vosc) * 1e6
let icmp_ua = i(vcmp) * 1e6
let idda_dc_ua = -i(vdd) * 1e6
let iconverter_ua = -(i(vdd) + i(vosc_supply)) * 1e6
let ioscillator_dc_ua = i(vosc_supply) * 1e6
let pg_v = v(pg)
let pc_v = v(pc)
print tap_error_mv ladder_ratio_pct vsense_mv r_tap_kohm
print iloop_ua ielem_ua iota_ua iosc_ua icmp_ua
print idda_dc_ua iconverter_ua ioscillator_dc_ua
print pg_v pc_v
.endc
.end
