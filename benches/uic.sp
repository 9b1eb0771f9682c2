hibtherm converter settling from pg at VSSA, slope codes 0 and 63

* supply, enable and reference
Vdd vdda 0 {vdd}
* Drive en with no resistance. Fed through 1 kOhm, en was the node on which runs stopped on
* "timestep too small".
Ven en 0 {vdd}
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

* converter as in hibtherm_analog, an ammeter in the ladder leg
Xelement ielem vsense 0 vdda ielem ptat_element
Xota vdda 0 tap vsense pg iota en vi_ota
Xladder vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda 0 pg top_m iosc icmp iota ielem pmos_mirror
Vladder top_m top 0

* oscillator load, held in reset from the bench, as in the loop bench
* With the free oscillator, the operating point at slow_cold, -40 C and code 0 ended in NaN
* at its balanced point, and the uic transient at tt and -40 C stopped at 8.2 us on
* "timestep too small" at node en. The loop's settling does not depend on the ramp.
Xcomparator vdda 0 iosc vref trip icmp comparator
Xbuffer vdda 0 trip osc_out reset_free icmp level_buffer
Xcore 0 iosc reset osc_core
Vreset reset_src 0 {vdd}
Rreset reset_src reset 1k
Cpin osc_out 0 10f
Cfree reset_free 0 10f

* Give every node 1 TOhm to ground, as the loop bench does, so that the operating point
* solves at ss and -40 C. It adds 0.06 pA to vsense.
.options rshunt=1e12

* Hold the local truncation error to its plain estimate, as the conversions do.
.options trtol=1

.control
save i(vladder)
let settled = 0
let uic_worst = 0

* Each code starts from a reset circuit, because an operating point that follows
* another one at slow_cold and -40 C started from a corrupted state and failed.
foreach code 0 63
  echo "slope code $code"
  set failed = 0
  if $code = 63
    alterparam code_high = 1
  end

* take the operating point with current
  reset
  set before = $curplot
  op
  set opplot = $curplot
  strcmp same $opplot $before
  if $same = 0
    set failed = 1
  end
  let iloop_ua = i(vladder) * 1e6
  echo "code{$code}_iloop_ua = $&iloop_ua"

* start from pg at VSSA with uic and average the last 3 us
* At slow_cold and -40 C the ladder current is within 0.02 % of its operating point 6 us
* after the start, at either code.
  reset
  set before = $curplot
  tran 10n 10u 0 uic
  set uicplot = $curplot
  strcmp same $uicplot $before
  if $same = 0
    set failed = 1
  end
  rusage trantime

* fail a run that stopped short of its end
  let tend = time[length(time) - 1]
  if tend lt 9.999e-6
    set failed = 1
    echo "code $code: the transient stopped at $&tend s"
  end
  meas tran iuic avg i(vladder) from=7u to=10u
  let iloop_op = {$opplot}.iloop_ua
  let uic_error_pct = 100 * (1e6 * iuic / iloop_op - 1)
  echo "code{$code}_uic_error_pct = $&uic_error_pct"

* Keep the totals in the const plot, and move them only when both analyses ran.
  setplot const
  if $failed = 0
    let uic_found = {$uicplot}.uic_error_pct
    let settled = settled + 1
    if abs(uic_found) gt abs(uic_worst)
      let uic_worst = uic_found
    end
  else
    echo "code $code: an analysis did not run"
  end
end

if settled eq 2
  let uic_error_pct = abs(uic_worst)
  print uic_error_pct
end
.endc
.end
