hibtherm_counter in d_cosim with a 32-cycle window

.param trim_offset=0
.param en_level=1
* window_cycles must match the WINDOW_CYCLES of the vvp file below
.param window_cycles=32
.param fref=1e6
.param fosc=2.1e6
.param tedge=3n
.csparam vdd={vdd}
.csparam window_cycles={window_cycles}

* supply and analog enable
vdd vdd 0 {vdd}
ven en_pin 0 {vdd*en_level}

* clock and oscillator stand-in
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fref - tedge} {1/fref})
rclk clk_src clk_pin 2k
cclk clk_pin 0 10f

vosc osc_src 0 pulse(0 {vdd} 0.13u {tedge} {tedge} {0.5/fosc - tedge} {1/fosc})
rosc osc_src osc_pin 2k
cosc osc_pin 0 10f

* reset and start
* start moves midway between clk_ref edges, so the conversion begins at 3 us.
vrst rst_src 0 pwl(0 0 1.5u 0 {1.5u + tedge} {vdd})
rrst rst_src rst_pin 2k
crst rst_pin 0 10f

vstart start_src 0 pwl(0 0 2.5u 0 {2.5u + tedge} {vdd} 4.5u {vdd} {4.5u + tedge} 0)
rstart start_src start_pin 2k
cstart start_pin 0 10f

* offset preset word
.param offset_word={trim_offset < 0 ? trim_offset + 65536 : trim_offset}
.func offset_bit(k) {vdd * (floor(offset_word / 2**k) - 2 * floor(offset_word / 2**(k + 1)))}
vt15 t15 0 {offset_bit(15)}
vt14 t14 0 {offset_bit(14)}
vt13 t13 0 {offset_bit(13)}
vt12 t12 0 {offset_bit(12)}
vt11 t11 0 {offset_bit(11)}
vt10 t10 0 {offset_bit(10)}
vt9 t9 0 {offset_bit(9)}
vt8 t8 0 {offset_bit(8)}
vt7 t7 0 {offset_bit(7)}
vt6 t6 0 {offset_bit(6)}
vt5 t5 0 {offset_bit(5)}
vt4 t4 0 {offset_bit(4)}
vt3 t3 0 {offset_bit(3)}
vt2 t2 0 {offset_bit(2)}
vt1 t1 0 {offset_bit(1)}
vt0 t0 0 {offset_bit(0)}

* bridges into the logic
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aclk [clk_pin rst_pin en_pin osc_pin start_pin] [clk_d rst_d en_d osc_d start_d] bridge_in
atrim [t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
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
set num_threads=1
save clk_pin osc_pin done result_error c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 2n 42u

* measure both clocks from their own edges
let vhalf = vdd / 2
meas tran tref trig v(clk_pin) val=$&vhalf rise=2 targ v(clk_pin) val=$&vhalf rise=32
meas tran tosc trig v(osc_pin) val=$&vhalf rise=2 targ v(osc_pin) val=$&vhalf rise=62

* read the result bits at the end of the run
let last = length(time) - 1
let count = 0
let weight = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let count = count + weight * (v(c$k)[last] gt vhalf)
  let weight = weight * 2
end
let done_level = v(done)[last] gt vhalf
let result_error_level = v(result_error)[last] gt vhalf

* compare with f times the window
let expected = (60 / tosc) * window_cycles * (tref / 30)
let count_error = count - expected
print done_level
print result_error_level
print count
print expected
print count_error
.endc

.end
