converter operating point at code 32

* supply and controls
VDDA vdda 0 {vdd}
VEN enx 0 PWL(0 0 1u 0 1.1u {vdd})
REN enx en 1k
VS0 s0x 0 0
VS1 s1x 0 0
VS2 s2x 0 0
VS3 s3x 0 0
VS4 s4x 0 0
VS5 s5x 0 {vdd}
RS0 s0x s0 1k
RS1 s1x s1 1k
RS2 s2x s2 1k
RS3 s3x s3 1k
RS4 s4x s4 1k
RS5 s5x s5 1k

* converter with ammeters in every mirror leg
XELEM ielem vsense 0 ptat_element
XOTA vdda 0 tap vsense pg iota_in en vi_ota
XMIR vdda pg pc top_m iosc_m icmp_m iota_m ielem_m pmos_mirror
XLAD vdda 0 top tap s0 s1 s2 s3 s4 s5 trim_ladder
XSTART vdda 0 en pg top vi_startup
VAL top_m top 0
VAE ielem_m ielem 0
VAA iota_m iota_in 0

* oscillator capacitor and comparator stand-ins
VAO iosc_m osc 0
VOSC osc 0 0.25
VAC icmp_m icmp 0
XMCMP icmp icmp 0 0 sg13_lv_nmos w=3u l=2u ng=1

* reference ladder at the same code for R_tap
IREF 0 rtop 1u
XREF vdda 0 rtop rtap s0 s1 s2 s3 s4 s5 trim_ladder

.options method=gear reltol=1e-4
.tran 20n 60u
.control
save v(tap) v(vsense) v(rtap) v(pg) v(pc) i(vdda) i(val) i(vae) i(vaa) i(vao) i(vac) i(iref)
run
meas tran vt avg v(tap) from=55u to=60u
meas tran vs avg v(vsense) from=55u to=60u
meas tran rt avg v(rtap) from=55u to=60u
meas tran il avg i(val) from=55u to=60u
meas tran ie avg i(vae) from=55u to=60u
meas tran ia avg i(vaa) from=55u to=60u
meas tran io avg i(vao) from=55u to=60u
meas tran ic avg i(vac) from=55u to=60u
meas tran idd avg i(vdda) from=55u to=60u
meas tran vpg avg v(pg) from=55u to=60u
meas tran vpc avg v(pc) from=55u to=60u
let tap_error_mv = (vt - vs)*1e3
let r_tap_kohm = rt/1e-6/1e3
let ladder_ratio_pct = (il*rt/1e-6/vs - 1)*100
let vsense_mv = vs*1e3
let iloop_ua = il*1e6
let ielem_ua = ie*1e6
let iota_ua = ia*1e6
let iosc_ua = io*1e6
let icmp_ua = ic*1e6
let idda_ua = -idd*1e6
let pg_v = vpg
let pc_v = vpc
print tap_error_mv vsense_mv r_tap_kohm iloop_ua ladder_ratio_pct ielem_ua iota_ua iosc_ua icmp_ua idda_ua pg_v pc_v
.endc
.end
