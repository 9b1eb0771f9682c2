hibtherm converter operating point at slope codes 0, 32 and 63

.param code=32
.csparam vdd={vdd}

* supply, enable and reference
Vdd vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Cen en 0 20f
Vref vref_src 0 0.5
Rref vref_src vref 1k
Cref vref 0 10p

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
Xelement ielem vsense 0 vdda ielem ptat_element
Xota vdda 0 tap vsense pg iota en vi_ota
Xladder vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda 0 pg top_m iosc_m icmp_m iota_m ielem_m pmos_mirror
Vloop top_m top 0
Velem ielem_m ielem 0
Vota iota_m iota 0
Vosc iosc_m iosc 0
Vcmp icmp_m icmp 0

* oscillator leg held at the top of its ramp, the comparator on its own ammeter
* The free oscillator rests at its balanced point in an operating point, a loop of high
* gain through the comparator, the level buffer and the reset switch. At slow_cold, -40 C
* and code 32 that point failed every stepping method and the transient fallback. The top
* of the ramp is where the oscillator leg has the least headroom.
Vramp iosc 0 0.5
Vosc_supply vdda vdda_osc 0
Xcomparator vdda_osc 0 iosc vref trip icmp comparator

* second ladder at the same code for R_tap, fed 1 uA on its own supply to keep it out of the total
Vdd_ref vdda_ref 0 {vdd}
Iref 0 ref_top 1u
Xreference vdda_ref 0 ref_top ref_tap s0 s1 s2 s3 s4 s5 trim_ladder

* Give every node 1 TOhm to ground. Without it, the operating point at ss and -40 C
* failed at some codes, where the oscillator rests at its balanced point. It adds
* 0.06 pA to vsense, five orders below the element current.
.options rshunt=1e12

.control
save v(tap) v(vsense) v(ref_tap) v(pg) v(ielem) v(vdda) v(top) v(iosc) v(icmp) v(iota)
save v(xmirror.pc) v(xmirror.yl) v(xmirror.yo) v(xmirror.yc) v(xmirror.ya)
save i(vdd) i(vosc_supply) i(vloop) i(velem) i(vota) i(vosc) i(vcmp)

let cases = 0
let solved = 0
let tap_error_worst_mv = 0
let ladder_error_worst_pct = 0

foreach code 0 32 63
  echo "slope code $code"
  let cases = cases + 1

* set the code and start from a reset circuit
* At slow_cold and -40 C the operating point at code 32 that followed the one at code 0
* failed every stepping method and the transient fallback.
  alterparam code = $code
  reset

  set before = $curplot
  op
  strcmp unchanged $curplot $before
  if $unchanged = 0
    echo "code $code: the operating point did not run"
    continue
  end
  let solved = solved + 1
  let iref_a = 1u

* DR-1 check
  let tap_error_mv = (v(tap) - v(vsense)) * 1e3
  let ladder_ratio_pct = (i(vloop) * v(ref_tap) / iref_a / v(vsense) - 1) * 100
  let vsense_mv = v(vsense) * 1e3
  let r_tap_kohm = v(ref_tap) / iref_a / 1e3
  echo "code $code: tap_error_mv $&tap_error_mv ladder_ratio_pct $&ladder_ratio_pct vsense_mv $&vsense_mv r_tap_kohm $&r_tap_kohm"
  if abs(tap_error_mv) > tap_error_worst_mv
    let tap_error_worst_mv = abs(tap_error_mv)
  end
  if abs(ladder_ratio_pct) > ladder_error_worst_pct
    let ladder_error_worst_pct = abs(ladder_ratio_pct)
  end

* each mirror device's source-drain voltage
  let vsd_main_loop = v(vdda) - v(xmirror.yl)
  let vsd_main_osc = v(vdda) - v(xmirror.yo)
  let vsd_main_cmp = v(vdda) - v(xmirror.yc)
  let vsd_main_ota = v(vdda) - v(xmirror.ya)
  let vsd_elem = v(vdda) - v(ielem)
  let ielem_v = v(ielem)
  let pc_v = v(xmirror.pc)
  echo "code $code: vsd main $&vsd_main_loop $&vsd_main_osc $&vsd_main_cmp $&vsd_main_ota element $&vsd_elem"
  echo "code $code: pc $&pc_v ielem $&ielem_v"

* benches/converter_op.py adds a margin line for each main and cascode device after the next line
* mirror device margins

* branch currents
* The oscillator's supply current here is the comparator's alone, not the average while
* converting. The sensor bench measures that average.
  let iloop_ua = i(vloop) * 1e6
  let ielem_ua = i(velem) * 1e6
  let iota_ua = i(vota) * 1e6
  let iosc_ua = i(vosc) * 1e6
  let icmp_ua = i(vcmp) * 1e6
  let iconverter_ua = -(i(vdd) + i(vosc_supply)) * 1e6
  echo "code $code: iloop_ua $&iloop_ua ielem_ua $&ielem_ua iota_ua $&iota_ua iosc_ua $&iosc_ua icmp_ua $&icmp_ua iconverter_ua $&iconverter_ua"
end

* figures only when every code solved
if solved = cases
  let tap_error_max_mv = tap_error_worst_mv
  let ladder_error_max_pct = ladder_error_worst_pct
  print tap_error_max_mv ladder_error_max_pct
else
  echo "not every code solved, so nothing is printed"
end
.endc
.end
