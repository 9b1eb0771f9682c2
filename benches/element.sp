hibtherm PTAT element in the closed converter loop, -40 to 110 C

.param code=32
.param vinject=0 iinject=0

* feed supply, enable and reference
VDDA vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Cen en 0 1p
Vref vref_src 0 0.5
Rref vref_src vref 10k
Cref vref 0 10p

* set the slope code through 1k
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

* close the converter, ammeters on the element and ladder legs
Xelement ielem_pin vsense 0 vdda fg ptat_element
Vae ielem ielem_pin 0
Xota vdda 0 tap inn_ota pg iota en vi_ota
Van inn_ota vsense 0
Xladder vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup vdda 0 en pg top vi_startup
Xmirror vdda 0 pg top_m iosc icmp iota ielem pmos_mirror
Val top_m top 0

* load iosc and icmp with the oscillator, held in reset from the bench as in the loop bench
* With the free oscillator at its balanced point, the operating points at slow_cold needed
* ngspice's transient fallback, and the bench took 246 s there against 15 s elsewhere.
Xcomparator vdda 0 iosc vref trip icmp comparator
Xbuffer vdda 0 trip osc_out reset_free icmp level_buffer
Xcore 0 iosc reset osc_core
Vreset reset_src 0 {vdd}
Rreset reset_src reset 1k
Cosc osc_out 0 10f
Cfree reset_free 0 10f

* break the follower loop at its gate
* hibtherm_analog ties fg to ielem. Voltage and current injection are combined
* (Middlebrook), so the result does not rest on the gate's high impedance alone.
Vbreak fg ielem dc 0 ac {vinject}
Iinject 0 fg dc 0 ac {iinject}

* Tighten the tolerances, because the line error is a difference of tens of
* microvolts and the balance compares pA with a 0.15 uA element current. The
* sign-off's reltol of 1e-4 is about 10 uV on vsense.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* Give every node 1 TOhm to ground, which the operating point at ss and -40 C needs
* to converge without gmin and source stepping. It adds about 1 pA to a microampere
* branch.
.options rshunt=1e12

.control
* Every case counts as failed until its vectors are read back, because an if on
* a void vector is skipped without a message. Vectors in the const plot get names
* of their own, since a let of the same name in an analysis plot would write to
* them. A reset clears the save list, so the list is given again after each one.
let failed = 0

* sweep temperature at codes 32, 0 and 63
* The sweeps run down from 110 C, because at -40 C and code 63 the first operating
* point needs ngspice's transient fallback. Points are 1 K apart, so 110, 90, 30,
* 27 and -40 C are points 0, 20, 80, 83 and 150.
foreach code 32 0 63
  echo "temperature sweep at slope code $code"
  let failed = failed + 1
  alterparam code = $code
  alterparam vinject = 0
  alterparam iinject = 0
  reset
  save v(vsense) v(ielem) v(xelement.gate) i(vae) i(val) i(van)
  set before = $curplot
  dc temp 110 -40 -1
  set sweep{$code} = $curplot
  set p = $curplot
  strcmp same $p $before
  if $same ne 0
    let t = "temp-sweep"
    let points = length(t)
    let grid_error_k = abs(t[0] - 110) + abs(t[20] - 90) + abs(t[80] - 30) + abs(t[83] - 27) + abs(t[150] + 40)
    let vs = v(vsense)
    let vi = v(ielem)
    let gate = v(xelement.gate)
    let margin = vi - vs - 5 * 8.617333e-5 * (t + 273.15)
    let ielem_a = i(vae)
    let iloop_a = i(val)
    let inn_a = i(van)
    let line_error = (vs - vs[80]) / ((vs[20] - vs[80]) / 60) - (t - 30)
    setplot const
    let points_read = 0
    let grid_read = 1
    let points_read = {$p}.points
    let grid_read = {$p}.grid_error_k
    if (points_read eq 151) & (grid_read lt 1e-6)
      let failed = failed - 1
    end
  end
  setplot const
end

* solve a neighbouring code at 110 C for the current gain
echo "operating point at 110 C, slope code 1"
let failed = failed + 1
alterparam code = 1
reset
save v(vsense) i(vae)
set before = $curplot
dc temp 110 110 1
set code1plot = $curplot
strcmp same $code1plot $before
if $same ne 0
  let vs = v(vsense)
  let ielem_a = i(vae)
  let points = length(vs)
  setplot const
  let points_read = 0
  let points_read = {$code1plot}.points
  if points_read eq 1
    let failed = failed - 1
  end
end
setplot const

* measure the follower loop at the corner's temperature, codes 0 and 63
* At -40 C and code 63 each of these operating points needs ngspice's transient
* fallback, which costs about 45 s. The crossover check below fails a run that
* settled without element current.
foreach code 0 63
  echo "follower loop at slope code $code"
  let failed = failed + 1
  alterparam code = $code
  alterparam vinject = 1
  alterparam iinject = 0
  reset
  save v(ielem) v(fg) i(vbreak)
  set before = $curplot
  ac dec 40 10 1g
  set tvplot = $curplot
  alterparam vinject = 0
  alterparam iinject = 1
  reset
  save v(ielem) v(fg) i(vbreak)
  ac dec 40 10 1g
  set acplot{$code} = $curplot
  set p = $curplot
  strcmp same $tvplot $before
  strcmp fresh $p $tvplot
  if ($same ne 0) & ($fresh ne 0)
    let tv = -{$tvplot}.v(ielem) / {$tvplot}.v(fg)
    let ti = i(vbreak) / (1 - i(vbreak))
    let tl = (tv * ti - 1) / (tv + ti + 2)
    let points = length(frequency)
    let f = real(frequency)
    let tdb = db(tl)
    let tph = cph(tl) * 180 / pi
    if (real(tl[0]) lt 0) & (tph[0] gt 0)
      let tph = tph - 360
    end

* take the margin at every 0 dB crossing, keep the worst
    let crossings = 0
    let pm = 1000
    let fc = 0
    let k = 1
    while k lt points
      let a = tdb[k - 1]
      let b = tdb[k]
      if ((a gt 0) & (b le 0)) | ((a le 0) & (b gt 0))
        let x = a / (a - b)
        let pm_here = 180 + tph[k - 1] + x * (tph[k] - tph[k - 1])
        let crossings = crossings + 1
        if pm_here lt pm
          let pm = pm_here
          let fc = f[k - 1] * (f[k] / f[k - 1]) ^ x
        end
      end
      let k = k + 1
    end
    setplot const
    let points_read = 0
    let crossings_read = 0
    let points_read = {$p}.points
    let crossings_read = {$p}.crossings
    if (points_read eq 321) & (crossings_read gt 0)
      let failed = failed - 1
    end
  end
  setplot const
end

* print the figures only when every case ran
if failed eq 0
  let vsense_m40_mv = 1e3 * {$sweep32}.vs[150]
  let vsense_27_mv = 1e3 * {$sweep32}.vs[83]
  let vsense_110_mv = 1e3 * {$sweep32}.vs[0]
  let line_error_m40_c = {$sweep32}.line_error[150]
  let line_error_110_c = {$sweep32}.line_error[0]
  let iloop_27_ua = 1e6 * {$sweep32}.iloop_a[83]
  let ielem_27_ua = 1e6 * {$sweep32}.ielem_a[83]
  print vsense_m40_mv vsense_27_mv vsense_110_mv line_error_m40_c line_error_110_c
  print iloop_27_ua ielem_27_ua

* report the line error at the ends of the slope range
  let line_error_m40_c_code0 = {$sweep0}.line_error[150]
  let line_error_110_c_code0 = {$sweep0}.line_error[0]
  let line_error_m40_c_code63 = {$sweep63}.line_error[150]
  let line_error_110_c_code63 = {$sweep63}.line_error[0]
  print line_error_m40_c_code0 line_error_110_c_code0 line_error_m40_c_code63 line_error_110_c_code63

* compare the OTA's gate current onto vsense with the element current at -40 C (DR-5)
* The extracted element renumbers its devices, so M2's own terminal current cannot be
* probed here, and the pins give the leakage that reaches vsense from outside the element.
  let ielem_m40_na = 1e9 * {$sweep32}.ielem_a[150]
  let inn_m40_pa = 1e12 * {$sweep32}.inn_a[150]
  let inn_share_pct = 100 * abs({$sweep32}.inn_a[150]) / {$sweep32}.ielem_a[150]
  print ielem_m40_na inn_m40_pa inn_share_pct

* derive the current gain of vsense at 110 C from codes 0 and 1
  let vs0 = {$sweep0}.vs[0]
  let i0 = {$sweep0}.ielem_a[0]
  let vs1 = {$code1plot}.vs
  let i1 = {$code1plot}.ielem_a
  let current_gain = (vs1 - vs0) / ln(i1 / i0) / vs0
  print current_gain

* keep the worst of the three codes for M1's margin over 5 UT, the gate and ielem
  let a = {$sweep0}.margin[0]
  let b = {$sweep32}.margin[0]
  let c = {$sweep63}.margin[0]
  let ab = (a + b - abs(a - b)) / 2
  let margin_110_mv = 1e3 * (ab + c - abs(ab - c)) / 2
  let a = vecmin({$sweep0}.margin)
  let b = vecmin({$sweep32}.margin)
  let c = vecmin({$sweep63}.margin)
  let ab = (a + b - abs(a - b)) / 2
  let margin_worst_mv = 1e3 * (ab + c - abs(ab - c)) / 2
  let a = vecmin({$sweep0}.gate)
  let b = vecmin({$sweep32}.gate)
  let c = vecmin({$sweep63}.gate)
  let ab = (a + b - abs(a - b)) / 2
  let gate_height_mv = 1e3 * (ab + c - abs(ab - c)) / 2
  let gate_height_110_mv = 1e3 * {$sweep63}.gate[0]
  let a = {$sweep0}.vi[150]
  let b = {$sweep32}.vi[150]
  let c = {$sweep63}.vi[150]
  let ab = (a + b + abs(a - b)) / 2
  let ielem_m40_v = (ab + c + abs(ab - c)) / 2
  print margin_110_mv margin_worst_mv gate_height_mv gate_height_110_mv ielem_m40_v

* report the follower loop
  let pm_code0_deg = {$acplot0}.pm
  let fc_code0_hz = {$acplot0}.fc
  let pm_code63_deg = {$acplot63}.pm
  let fc_code63_hz = {$acplot63}.fc
  let pm_deg = (pm_code0_deg + pm_code63_deg - abs(pm_code0_deg - pm_code63_deg)) / 2
  print pm_code0_deg fc_code0_hz pm_code63_deg fc_code63_hz pm_deg
else
  echo "$&failed cases failed to measure, no figures printed"
end
.endc
.end
