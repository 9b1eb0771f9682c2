converter loop gain at slope codes 0 and 63

* supply and controls
VDDA vdda 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k
VS0 s0x 0 0
VS1 s1x 0 0
VS2 s2x 0 0
VS3 s3x 0 0
VS4 s4x 0 0
VS5 s5x 0 0
RS0 s0x s0 1k
RS1 s1x s1 1k
RS2 s2x s2 1k
RS3 s3x s3 1k
RS4 s4x s4 1k
RS5 s5x s5 1k

* converter, loop broken at the OTA output
* The break sits at the OTA output rather than at inp because vsense moves with the element current. That second path through inn is positive feedback and is only seen when both OTA inputs stay in the loop.
XELEM ielem vsense 0 ptat_element
XOTA vdda 0 tap vsense drive iota en vi_ota
XMIR vdda pg pc top osc icmp iota ielem pmos_mirror
XLAD vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
XSTART vdda 0 en pg top vi_startup

* break that keeps the DC loop closed
LBRK drive pg 1e6
CINJ inj pg 1
VINJ inj 0 DC 0 AC 1

* oscillator capacitor and comparator stand-ins
VOSC osc 0 0.25
XMCMP icmp icmp 0 0 sg13_lv_nmos w=3u l=2u ng=1

.options reltol=1e-4
.control
save v(drive) v(pg)
let pm_worst = 360
let sign_worst = 1
let vsup = @vdda[dc]

* run code 0 then code 63
foreach code 0 63
  if $code = 63
    alter vs0 dc = $&vsup
    alter vs1 dc = $&vsup
    alter vs2 dc = $&vsup
    alter vs3 dc = $&vsup
    alter vs4 dc = $&vsup
    alter vs5 dc = $&vsup
  end
  ac dec 20 1 1g
  let gain = -v(drive)/v(pg)
  let gain_db = db(gain)
  let gain_ph = cph(gain)*180/pi
  meas ac fu when gain_db=0
  meas ac ph_u find gain_ph at=fu
  meas ac dc_gain find gain_db at=1
  let pm_code = 180 + ph_u
  let sign_code = 2*(real(gain[0]) gt 0) - 1
  echo "slope code $code unity gain at $&fu Hz, margin $&pm_code deg, dc gain $&dc_gain dB"
  if pm_code < pm_worst
    let pm_worst = pm_code
  end
  if sign_code < sign_worst
    let sign_worst = sign_code
  end
end

let pm_deg = pm_worst
let loop_gain_sign = sign_worst
print pm_deg loop_gain_sign
.endc
.end
