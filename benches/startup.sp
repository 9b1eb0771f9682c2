hibtherm converter start-up from the zero-current state, en late and en with VDDA
.include $ROOT/spice/relax_osc.sp

* case A: en 10 us after VDDA, case B: en with VDDA
.param code=32
.param tramp=1u
.param tedge=3n
.param caseb=0
.csparam vdd={vdd}
.csparam tramp={tramp}

* supply from 0 V, enable and reference
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
* Drive en with no resistance. Fed through 1 kOhm and 1 pF, en was the node on which runs
* with the extracted oscillator stopped on "timestep too small".
Ven en 0 pwl(0 0 {tramp} {caseb*vdd} {tramp + 10u} {caseb*vdd} {tramp + 10u + tedge} {vdd})
Vref vref_src 0 0.5
Rref vref_src vref 10k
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

* converter with ammeters in the ladder and element legs
Xelement ielem vsense 0 vdda ielem ptat_element
Xota vdda 0 tap vsense pg iota en vi_ota
Xladder vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda 0 pg top_m iosc icmp iota ielem_m pmos_mirror
Val top_m top 0
Vae ielem_m ielem 0

* oscillator, the next stage of iosc and icmp
Xoscillator vdda 0 iosc icmp vref osc_out relax_osc
Cosc osc_out 0 10f

* Time-step control. In case A at -40 C the start-up circuit and the OTA
* can lock into an oscillation near 30 MHz. Gear with steps of 5 ns or more
* damps it away and shows a settled loop that the circuit does not reach;
* trtol=1 resolves it (checked against a 0.25 ns maximum step) and costs
* little where nothing moves. With the default step control, about one run
* in three also stopped with "timestep too small" at a comparator trip.
.options trtol=1

.control
save i(val) i(vae) v(en) v(tap) v(vsense)
* Run each case to 12 us after its en edge, and on to 24 us when the ladder
* current has not settled by then. Results are kept in shell variables,
* because each transient makes a new plot.
set tcheck = 12u
set tafter = 24u
set twin = 2u

foreach case 0 1
  if $case = 1
    alterparam caseb = 1
    reset
    let tedge_nom = 0.5 * tramp
  else
    let tedge_nom = tramp + 10u
  end
  let tstop = tedge_nom + $tafter
  let thalt = tedge_nom + $tcheck
  stop when time > $&thalt
  tran 10n $&tstop 0 uic
  delete all

  set done = 0
  foreach pass 1 2
    if $done = 0
      if $pass = 2
        echo "startup: case $case (0 is A, 1 is B) has not settled 12 us after en, running on to 24 us"
        resume
      end
      rusage trantime
      let vhalf = vdd / 2
      let tend = time[length(time) - 1]
      let tw0 = tend - $twin
      let tw1 = tend - $twin / 2
      meas tran ten50 when v(en)=$&vhalf rise=1
      meas tran iset avg i(val) from=$&tw0 to=$&tend
      meas tran iearly avg i(val) from=$&tw0 to=$&tw1
      meas tran ilate avg i(val) from=$&tw1 to=$&tend
      meas tran ilo min i(val) from=$&tw0 to=$&tend
      meas tran ihi max i(val) from=$&tw0 to=$&tend
      let vdiff = v(tap) - v(vsense)
      meas tran verr avg vdiff from=$&tw0 to=$&tend
      let i90 = 0.9 * iset
      * the first crossing of 90 %, and the last, after which the current stays above 90 %
      * Both are read from the samples, because meas with rise=last and td failed on a
      * run with one crossing. When en rises with VDDA the loop can reach 90 % before en
      * is at half supply, and then the time is zero.
      let after = time gt ten50
      let below = (i(val) lt i90) * after
      let above = (i(val) ge i90) * after
      let tstay = vecmax(below * time)
      if tstay lt ten50
        let tstay = ten50
      end
      let tfirst = vecmin(above * time + (1 - above) * 1)
      if tfirst gt tend
        let tfirst = tstay
      end
      * A first pass that ends below 90 % would leave an empty window, which reads 0.
      * Start both windows no later than the settling window, which changes nothing in
      * a settled run, because that needs tstay before tw0.
      let tfrom = tstay
      if tfrom gt tw0
        let tfrom = tw0
      end
      let tfrom_first = tfirst
      if tfrom_first gt tw0
        let tfrom_first = tw0
      end
      meas tran iemin min i(vae) from=$&tfrom to=$&tend
      meas tran iemin_first min i(vae) from=$&tfrom_first to=$&tend

      * Settled: above 90 % for good before the window; in the window, ripple
      * below 25 %, the halves within 0.5 % of each other and the OTA inputs
      * within 5 mV (a loop held by the start-up pull-down shows a flat
      * current with the tap well below vsense). Each oscillator reset kicks pg
      * through the cascodes, which leaves about 10 % of ripple on the ladder
      * current at the oscillator's frequency in a settled loop. The lock-up this
      * guards against swung the current from 50 nA to 3 uA.
      let ripple_pct = 100 * (ihi - ilo) / iset
      let drift_pct = 100 * abs(ilate - iearly) / iset
      let verr_mv = 1e3 * verr
      let settled = (tstay lt tw0) * (ripple_pct lt 25) * (drift_pct lt 0.5) * (abs(verr_mv) lt 5)
      set done = "$&settled"
    end
  end

  let t_us = (tstay - ten50) * 1e6
  let first_us = (tfirst - ten50) * 1e6
  let iset_ua = iset * 1e6
  let iemin_na = iemin * 1e9
  let iemin_first_na = iemin_first * 1e9
  let run_us = tend * 1e6
  if $case = 1
    let settled_b = settled
    let ladder_b_ua = iset_ua
    let ripple_b_pct = ripple_pct
    let tap_error_b_mv = verr_mv
    let first90_b_us = first_us
    let run_b_us = run_us
    let ielem_min_first_b_na = iemin_first_na
    print settled_b ladder_b_ua ripple_b_pct tap_error_b_mv first90_b_us run_b_us ielem_min_first_b_na
    set ok_b = "$&settled"
    if settled
      let time_b_us = t_us
      let ielem_min_b_na = iemin_na
      print time_b_us ielem_min_b_na
      set time_b = "$&t_us"
      set ielem_b = "$&iemin_na"
    end
  else
    let settled_a = settled
    let ladder_a_ua = iset_ua
    let ripple_a_pct = ripple_pct
    let tap_error_a_mv = verr_mv
    let first90_a_us = first_us
    let run_a_us = run_us
    let ielem_min_first_a_na = iemin_first_na
    print settled_a ladder_a_ua ripple_a_pct tap_error_a_mv first90_a_us run_a_us ielem_min_first_a_na
    set ok_a = "$&settled"
    if settled
      let time_a_us = t_us
      let ielem_min_a_na = iemin_na
      print time_a_us ielem_min_a_na
      set time_a = "$&t_us"
      set ielem_a = "$&iemin_na"
    end
  end
end

* the worst over both cases, printed only when both settled
if $ok_a * $ok_b
  let time_us = $time_a
  if $time_b gt $time_a
    let time_us = $time_b
  end
  let ielem_min_na = $ielem_a
  if $ielem_b lt $ielem_a
    let ielem_min_na = $ielem_b
  end
  print time_us ielem_min_na
else
  echo "startup: a case did not settle within 24 us of en rising, so time_us is not printed"
end
.endc
.end
