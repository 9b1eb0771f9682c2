hibtherm whole circuit with its counter
.include $ROOT/spice/relax_osc.sp
.include $ROOT/spice/hibtherm_analog.sp

.param window_cycles=32
.param fref=1e6
.param tedge=3n
.param code=32
.csparam vdd={vdd}
.csparam window_cycles={window_cycles}

* supply, enable and reference
* The run starts from the operating point with en high, because power-up
* has a bench of its own.
Vdd vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 100
Cen en 0 20f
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

* macro
Xsensor vdda 0 en vref s0 s1 s2 s3 s4 s5 osc_out hibtherm_analog
Cosc osc_out 0 10f

* Start the timing capacitor empty with the reset released. The operating
* point alone would hold the oscillator at its balanced DC point.
.ic v(xsensor.iosc)=0

* Carry no rshunt, as the conversion deck does not. With 1 TOhm on every node and the oscillator
* extracted, conversions at slow_cold stopped on "timestep too small", and without it the
* operating point there is reached by ngspice's transient fallback.

* reference clock, reset and start
Vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fref - tedge} {1/fref})
Rclk clk_src clk_pin 2k
Cclk clk_pin 0 10f
Vrst rst_src 0 pwl(0 0 0.5u 0 {0.5u + tedge} {vdd})
Rrst rst_src rst_pin 2k
Crst rst_pin 0 10f

* start sampled at 2 us
Vstart start_src 0 pwl(0 0 1.5u 0 {1.5u + tedge} {vdd} 3.5u {vdd} {3.5u + tedge} 0)
Rstart start_src start_pin 2k
Cstart start_pin 0 10f

* offset preset at zero
Vzero zero 0 0

* bridges into the logic
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclk [clk_pin rst_pin en osc_out start_pin] [clk_d rst_d en_d osc_d start_d] bridge_in
atrim [zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] bridge_in

* counter
.model counter d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/hibtherm_counter_w32.vvp"]
acounter [clk_d rst_d en_d osc_d start_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d error_d] counter

* bridges out of the logic
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
acount [c15_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d error_d]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done result_error] bridge_out

.control
save clk_pin osc_out done result_error c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 i(vdd)
tran 1n 40u 0 10n
rusage trantime

* measure the oscillator over the window
let vhalf = vdd / 2
meas tran tref trig v(clk_pin) val=$&vhalf rise=3 targ v(clk_pin) val=$&vhalf rise=35
meas tran tfirst when v(osc_out)=$&vhalf rise=1 td=3u
meas tran tlast when v(osc_out)=$&vhalf rise=41 td=3u
let tosc = tlast - tfirst
meas tran iavg avg i(vdd) from=$&tfirst to=$&tlast

* read the result bits at the end of the run
let last = length(time) - 1
let raw_count = 0
let weight = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let raw_count = raw_count + weight * (v(c$k)[last] gt vhalf)
  let weight = weight * 2
end
let done_level = v(done)[last] gt vhalf
let result_error_level = v(result_error)[last] gt vhalf

* compare with f times the window
let f_window = (40 / tosc) * tref
let count_error = raw_count - f_window
let count = raw_count * 4096 / window_cycles
let idda_ua = -iavg * 1e6
print done_level result_error_level raw_count f_window count_error count idda_ua
.endc
.end
