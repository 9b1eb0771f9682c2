hibtherm converter loop gain at slope codes 0 and 63

* supply, enable and reference
Vdd vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Cen en 0 20f
Vref vref_src 0 0.5
Rref vref_src vref 1k
Cref vref 0 10p

* slope code, every bit from one source
.param code_high=0
.csparam vdd={vdd}
Vcode code_src 0 {code_high*vdd}
Rs0 code_src s0 1k
Rs1 code_src s1 1k
Rs2 code_src s2 1k
Rs3 code_src s3 1k
Rs4 code_src s4 1k
Rs5 code_src s5 1k

* converter as in hibtherm_analog, opened at the OTA output
Xelement ielem vsense 0 vdda ielem ptat_element
Xota vdda 0 tap vsense drive iota en vi_ota
Xladder vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda 0 pg top_m iosc icmp iota ielem pmos_mirror
Vladder top_m top 0

* oscillator load, held in reset from the bench
* The running oscillator spends nearly all of each period ramping from an empty capacitor.
* Its balanced dc point, with the reset switch sinking iosc, is a state it never visits,
* and with it every point of the dc sweep needed ngspice's transient fallback at ss and -40 C.
Xcomparator vdda 0 iosc vref trip icmp comparator
Xbuffer vdda 0 trip osc_out reset_free icmp level_buffer
Xcore 0 iosc reset osc_core
Rreset_closed reset_src reset 1k
Cpin osc_out 0 10f
Cfree reset_free 0 10f

* second converter, opened at pg for the dc sweep
* pg is driven from the bench through 1k and the OTA output is left open, which is
* all a dc sweep needs. It shares only the supply, enable, reference and code.
Xelement_open ielem_o vsense_o 0 vdda ielem_o ptat_element
Xota_open vdda 0 tap_o vsense_o drive_o iota_o en vi_ota
Xladder_open vdda 0 top_o tap_o s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup_open vdda 0 en pg_o top_o vi_startup
Xmirror_open vdda 0 pg_o top_om iosc_o icmp_o iota_o ielem_o pmos_mirror
Vladder_open top_om top_o 0

* hold the open copy's oscillator in reset as well
Xcomparator_open vdda 0 iosc_o vref trip_o icmp_o comparator
Xbuffer_open vdda 0 trip_o osc_out_o reset_free_o icmp_o level_buffer
Xcore_open 0 iosc_o reset_o osc_core
Vreset reset_src 0 {vdd}
Rreset reset_src reset_o 1k
Cpin_open osc_out_o 0 10f
Cfree_open reset_free_o 0 10f
Cdrive_open drive_o 0 10f
Vpg pg_src 0 {vdd}
Rpg pg_src pg_o 1k

* Middlebrook probe between the OTA output and pg
* The loop is opened at pg, not at inp, because the mirror also feeds the element.
* vsense rises with that current, a second and positive path through inn, which a
* break at inp would leave closed inside the measured gain. Voltage and current
* injection are combined, so the OTA output keeps the pg load and vi_startup.
.param vinject=0 iinject=0
Vbreak pg drive dc 0 ac {vinject}
Iinject 0 pg dc 0 ac {iinject}


* Give every node 1 TOhm to ground. Without it the bench took half again as much CPU
* at slow_cold, in gmin and source stepping. It adds 0.06 pA to vsense, five orders
* below the element current.
.options rshunt=1e12

.control
save v(pg) v(drive) v(tap) v(vsense) v(xmirror.pc) i(vbreak) i(vladder) v(tap_o) v(vsense_o) i(vladder_open)
let measured = 0
let signed = 0
let swept = 0
let changes_worst = 1
let pm_worst = 1000
let sign_worst = 1

* Every analysis starts from a reset circuit. An operating point that follows another one
* at slow_cold and -40 C started from a corrupted state and failed.
foreach code 0 63
  echo "slope code $code"
  set failed = 0
  let points_found = 0
  let crossings_found = 0
  let regulated_found = 0
  let sign_found = -1
  let pm_found = 0
  let fc_found = 0
  if $code = 63
    alterparam code_high = 1
  end

* check the state the ac analysis linearises about
* The mirror gates draw no dc current, so the OTA output current is what vi_startup sinks.
  alterparam vinject = 0
  alterparam iinject = 0
  reset
  set before = $curplot
  op
  set opplot = $curplot
  strcmp same $opplot $before
  if $same = 0
    set failed = 1
  end
  let iloop_ua = i(vladder) * 1e6
  let pg_v = v(pg)
  let pc_v = v(xmirror.pc)
  let tap_error_mv = (v(tap) - v(vsense)) * 1e3
  let startup_sink_ua = -i(vbreak) * 1e6

* count a margin only while the OTA holds its inputs within 5 mV
  let regulated = abs(tap_error_mv) lt 5
  echo "code{$code}_iloop_ua = $&iloop_ua"
  echo "code{$code}_pg_v = $&pg_v"
  echo "code{$code}_pc_v = $&pc_v"
  echo "code{$code}_tap_error_mv = $&tap_error_mv"
  echo "code{$code}_startup_sink_ua = $&startup_sink_ua"

* voltage injection
  alterparam vinject = 1
  reset
  set before = $curplot
  ac dec 40 1 1g
  set tvplot = $curplot
  strcmp same $tvplot $before
  if $same = 0
    set failed = 1
  end
  let tv = -v(drive) / v(pg)

* current injection
  alterparam vinject = 0
  alterparam iinject = 1
  reset
  set before = $curplot
  ac dec 40 1 1g
  set tplot = $curplot
  strcmp same $tplot $before
  if $same = 0
    set failed = 1
  end
  let ti = i(vbreak) / (1 - i(vbreak))
  let tv = {$tvplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let points = length(frequency)

* gain and phase, phase referred to -180 deg when the dc gain is negative
  let f = real(frequency)
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let dc_gain_db = tdb[0]
  let sign_code = 2 * (real(t[0]) gt 0) - 1
  if (sign_code lt 0) & (tph[0] gt 0)
    let tph = tph - 360
  end

* margin at every 0 dB crossing, keep the worst
  let crossings = 0
  let pm_code = 1000
  let fc_hz = 0
  let k = 1
  while k lt length(tdb)
    let a = tdb[k - 1]
    let b = tdb[k]
    if ((a gt 0) & (b le 0)) | ((a le 0) & (b gt 0))
      let x = a / (a - b)
      let pm_here = 180 + tph[k - 1] + x * (tph[k] - tph[k - 1])
      let crossings = crossings + 1
      if pm_here lt pm_code
        let pm_code = pm_here
        let fc_hz = f[k - 1] * (f[k] / f[k - 1]) ^ x
      end
    end
    let k = k + 1
  end
  echo "code{$code}_dc_gain_db = $&dc_gain_db"
  echo "code{$code}_crossings = $&crossings"

* sweep pg open loop and count sign changes of v(tap) - v(vsense) with current
  alterparam iinject = 0
  reset
  set before = $curplot
* Sweep down from 0.1 V below VDDA, where the mirror is off. The first point at pg = 0
* found no operating point at ss, bcs, -40 C and code 63, and at pg = VDDA the open
* copy's zero-current point needed ngspice's transient fallback at tt and -40 C.
* Points there carry less than the 10 nA that the count below needs.
  let sweep_start = vdd - 0.1
  dc vpg $&sweep_start 0 -20m
  set dcplot = $curplot
  strcmp unchanged $dcplot $before
  if $unchanged = 0
    set failed = 1
  end
  let difference = v(tap_o) - v(vsense_o)
  let carrying = i(vladder_open) gt 10n
  let sign_changes = 0
  let k = 1
  while k lt length(difference)
    if carrying[k] & carrying[k - 1]
      if (difference[k] gt 0) ne (difference[k - 1] gt 0)
        let sign_changes = sign_changes + 1
      end
    end
    let k = k + 1
  end
  let sweep_points = length(difference)

* A sweep that stopped early keeps only its first points, so count it only when it reached VSSA.
  let sweep_values = "v-sweep"
  let swept_to = sweep_values[sweep_points - 1]
  if swept_to gt 0.005
    let sweep_points = 0
  end
  echo "code{$code}_sign_changes = $&sign_changes"

* Update the totals in the const plot, because a let in the ac plot would make a new vector there.
* A read that fails leaves the failing values set above, and a total moves only inside a branch that ran.
  setplot const
  if $failed = 0
    let points_found = {$tplot}.points
    let crossings_found = {$tplot}.crossings
    let regulated_found = {$opplot}.regulated
    let sign_found = {$tplot}.sign_code
    let pm_found = {$tplot}.pm_code
    let fc_found = {$tplot}.fc_hz
    let changes_found = {$dcplot}.sign_changes
    let sweep_found = {$dcplot}.sweep_points
    if sweep_found gt 40
      let swept = swept + 1
      if abs(changes_found - 1) gt abs(changes_worst - 1)
        let changes_worst = changes_found
      end
    end
    if points_found eq 361
      let signed = signed + 1
      if sign_found lt sign_worst
        let sign_worst = sign_found
      end
      if (crossings_found gt 0) & (regulated_found gt 0)
        let measured = measured + 1
        echo "code{$code}_crossover_hz = $&fc_found"
        echo "code{$code}_pm_deg = $&pm_found"
        if pm_found lt pm_worst
          let pm_worst = pm_found
        end
      else
        echo "code $code has no crossover with the OTA in control, so no margin is printed"
      end
    end
  else
    echo "code $code: an analysis did not run"
  end
end

* +1 means the dc loop gain opposes a change at pg (negative feedback)
if signed eq 2
  let loop_gain_sign = sign_worst
  print loop_gain_sign
end
if measured eq 2
  let pm_deg = pm_worst
  print pm_deg
end

* one sign change means one operating point with current
if swept eq 2
  let sign_changes = changes_worst
  print sign_changes
end
.endc
.end
