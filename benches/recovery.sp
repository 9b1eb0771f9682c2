hibtherm converter recovery from a VDDA dip to 0.5 V with en tied high
.include $ROOT/spice/relax_osc.sp

.param code=32
.param tramp=1u
.param tdip=10u
.param tedge=2u
.param vlow=0.5
.param tfall=10u
.csparam vdd={vdd}
.csparam vlow={vlow}
.csparam tfall={tfall}
.csparam tdip={tdip}
.csparam tedge={tedge}

* supply, powered up and settled until tfall, then at vlow for tdip
Vdd vdda 0 pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall + tedge} {vlow}
+ {tfall + tedge + tdip} {vlow} {tfall + 2*tedge + tdip} {vdd})

* Tie en to VDDA with no resistance. Fed through 1 kOhm, en became the node on which
* transients with the extracted oscillator stopped on "timestep too small".
Ven en vdda 0

* reference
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

* Hold the local truncation error to its plain estimate, as the startup bench does,
* because the start-up and the OTA can ring near 30 MHz at -40 C.
.options trtol=1

.control
save i(val) i(vae) v(vdda) v(tap) v(vsense)

* Run to 12 us after VDDA returns, and on to 24 us when the ladder current has not
* settled by then. The settling test is the startup bench's, timed from VDDA's return.
set tcheck = 12u
set tafter = 24u
set twin = 2u

let treturn_nom = tfall + 1.5 * tedge + tdip
let tstop = treturn_nom + $tafter
let thalt = treturn_nom + $tcheck
stop when time > $&thalt
tran 10n $&tstop 0 uic
delete all

* ladder current before the dip and at its end
let tb0 = tfall - $twin
meas tran ibefore avg i(val) from=$&tb0 to=$&tfall
let tdip1 = tfall + tedge + tdip
let tdip0 = tdip1 - 1u
meas tran idip avg i(val) from=$&tdip0 to=$&tdip1

* VDDA's return at the midpoint of its rising edge
let vmid = (vdd + vlow) / 2
meas tran treturn when v(vdda)=$&vmid rise=2

set done = 0
foreach pass 1 2
  if $done = 0
    if $pass = 2
      echo "recovery: not settled 12 us after VDDA returned, running on to 24 us"
      resume
    end
    rusage trantime
    let tend = time[length(time) - 1]
    let tw0 = tend - $twin
    let tw1 = tend - $twin / 2
    meas tran iset avg i(val) from=$&tw0 to=$&tend
    meas tran iearly avg i(val) from=$&tw0 to=$&tw1
    meas tran ilate avg i(val) from=$&tw1 to=$&tend
    meas tran ilo min i(val) from=$&tw0 to=$&tend
    meas tran ihi max i(val) from=$&tw0 to=$&tend
    let vdiff = v(tap) - v(vsense)
    meas tran verr avg vdiff from=$&tw0 to=$&tend

    * last time below 90 % after the return, read from the samples as in the startup bench
    let i90 = 0.9 * iset
    let after = time gt treturn
    let below = (i(val) lt i90) * after
    let tstay = vecmax(below * time)
    if tstay lt treturn
      let tstay = treturn
    end
    * A pass that ends below 90 % would leave an empty window, which reads 0. Start the
    * window no later than the settling window, which changes nothing in a settled run.
    let tfrom = tstay
    if tfrom gt tw0
      let tfrom = tw0
    end
    meas tran iemin min i(vae) from=$&tfrom to=$&tend

    * settled as in the startup bench, and back at the current it had before the dip
    let ripple_pct = 100 * (ihi - ilo) / iset
    let drift_pct = 100 * abs(ilate - iearly) / iset
    let verr_mv = 1e3 * verr
    let return_pct = 100 * (iset - ibefore) / ibefore
    let settled = (tstay lt tw0) * (ripple_pct lt 25) * (drift_pct lt 0.5) * (abs(verr_mv) lt 5) * (abs(return_pct) lt 1)
    set done = "$&settled"
  end
end

let ladder_before_ua = ibefore * 1e6
let ladder_dip_ua = idip * 1e6
let ladder_after_ua = iset * 1e6
let tap_error_mv = verr_mv
let run_us = (tend - treturn) * 1e6
print settled ladder_before_ua ladder_dip_ua ladder_after_ua return_pct ripple_pct tap_error_mv run_us
* Print the run's length as time_us when the current has not settled, because the
* recovery then takes at least that long. A converter left at zero current must fail
* the row with a figure, not void the run.
if settled
  let time_us = (tstay - treturn) * 1e6
  let ielem_min_na = iemin * 1e9
  print time_us ielem_min_na
else
  echo "recovery: the ladder current did not settle within 24 us of VDDA's return"
  let time_us = run_us
  print time_us
end
.endc
.end
