hibtherm relaxation oscillator testbench

.include $ROOT/spice/relax_osc.sp

.options method=gear reltol=1e-4

* supplies
Vdd  vdd  0 {vdd}
Vosc vosc 0 {vdd}

* mirror references
* The reference follows T/R(T) of the loop (rppd TC1 170 ppm/K), so each corner runs at its own loop current.
Vset  iset 0 1.0
Vabs  iabs 0 0
Bref  pg 0 I = 1u*(v(iset)*(temper+273.15)/300.15/(1+170e-6*(temper-27))+v(iabs))
Bbias pc 0 I = 1u*(v(iset)*(temper+273.15)/300.15/(1+170e-6*(temper-27))+v(iabs))

* cascoded mirror
XMR  ar   pg vdd vdd sg13_lv_pmos w=8u  l=1u   ng=2
XMRC pg   pc ar  vdd sg13_lv_pmos w=8u  l=0.5u ng=2
XMB  pc   pc vdd vdd sg13_lv_pmos w=1u  l=4u   ng=1
XMO  ao   pg vdd vdd sg13_lv_pmos w=8u  l=1u   ng=2
XMOC iosc pc ao  vdd sg13_lv_pmos w=8u  l=0.5u ng=2
XMC  ac   pg vdd vdd sg13_lv_pmos w=24u l=1u   ng=6
XMCC icmp pc ac  vdd sg13_lv_pmos w=24u l=0.5u ng=6

* reference through source impedance
Vref  vrefs 0 0.5
XRREF vrefs vref 0 rppd w=1u l=38u
XCREF vref 0 cap_cmim w=10u l=10u

* oscillator and logic pin load
Xosc vosc 0 iosc icmp vref out relax_osc
XCL  out 0 cap_cmim w=2.6u l=2.6u

.control
save v(out) v(iosc) v(vref) i(vosc)

* loop current of the corner
echo "running the loop current of the corner"
tran 0.5n 24u 0 1n
rusage trantime
meas tran ta when v(out)=0.5 rise=6
meas tran tb when v(out)=0.5 rise=26
meas tran tl when v(iosc)=0.1 rise=10
meas tran th when v(iosc)=0.4 rise=10
meas tran vr avg v(vref) from=ta to=tb
meas tran iavg avg i(vosc) from=ta to=tb
meas tran trip trig v(iosc) val=0.5 rise=10 targ v(out) val=0.5 fall=10
meas tran hold trig v(out) val=0.5 fall=10 targ v(out) val=0.5 rise=10
meas tran vrel find v(iosc) when v(out)=0.5 rise=10
let period = (tb-ta)/20
let freq_mhz = 1e-6/period
let dead_pct = 100*(period-(th-tl)*vr/0.3)/period
let idda_osc_ua = -1e6*iavg
let trip_ns = 1e9*trip
let reset_ns = 1e9*hold
let vrelease_mv = 1e3*vrel
print freq_mhz dead_pct idda_osc_ua trip_ns reset_ns vrelease_mv
set f_nom = "$&freq_mhz"

* current gain
echo "running iosc 0.7, 1.0 and 1.4 uA"
alter vset dc = 0
alter vabs dc = 0.7
tran 0.5n 24u 0 1n
rusage trantime
meas tran ta when v(out)=0.5 rise=6
meas tran tb when v(out)=0.5 rise=26
let freq_0u7_mhz = 20e-6/(tb-ta)
print freq_0u7_mhz
set f_low = "$&freq_0u7_mhz"

alter vabs dc = 1.0
tran 0.5n 24u 0 1n
rusage trantime
meas tran ta when v(out)=0.5 rise=6
meas tran tb when v(out)=0.5 rise=26
let freq_1u0_mhz = 20e-6/(tb-ta)
print freq_1u0_mhz
set f_mid = "$&freq_1u0_mhz"

alter vabs dc = 1.4
tran 0.5n 24u 0 1n
rusage trantime
meas tran ta when v(out)=0.5 rise=6
meas tran tb when v(out)=0.5 rise=26
let freq_1u4_mhz = 20e-6/(tb-ta)
print freq_1u4_mhz

* gain and linearity
let gain_mhz_per_ua = ( freq_1u4_mhz - $f_low )/0.7
let bow_pct = 100*( $f_mid - ( $f_low + freq_1u4_mhz*0.75 )/1.75 )/ $f_mid
print gain_mhz_per_ua bow_pct

* tolerance check
echo "running the loop current of the corner at reltol 1e-5"
alter vabs dc = 0
alter vset dc = 1.0
option reltol=1e-5
tran 0.5n 24u 0 1n
rusage trantime
meas tran ta when v(out)=0.5 rise=6
meas tran tb when v(out)=0.5 rise=26
let freq_rtol5_mhz = 20e-6/(tb-ta)
let count_shift = 4096*(freq_rtol5_mhz - $f_nom )
print freq_rtol5_mhz count_shift

.endc

.end
