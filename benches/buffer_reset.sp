hibtherm level buffer reset stretch

* supply
Vdd vdda 0 {vdd}
.csparam vdd={vdd}

* comparator bias, 3 uA into a diode like the comparator's own
Ibias vdda bias 3u
XMB bias bias 0 0 sg13_lv_nmos w=3u l=1u ng=3

* comparator-like output
* The comparator's output peaks near half the supply (0.54 to 0.72 V over the corners), and
* the edges are kept fast so that the stretch is the buffer's own.
Vin in_src 0 pulse(0 {vdd/2} 20n 0.2n 0.2n 30n 200n)
Rin in_src in 10k

Xbuf vdda 0 in out outb bias level_buffer

* reset switch gate and logic pin
XMR 0 outb 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Cpin out 0 10f

.control
save v(in) v(outb) v(out)
echo "running two comparator pulses"
tran 20p 300n

* time the second pulse from the release of in to the fall of outb
let half = vdd/2
let quarter = vdd/4
meas tran release when v(in)=$&quarter fall=2
meas tran reset_end when v(outb)=$&half fall=2
let stretch_ns = 1e9*(reset_end - release)
print stretch_ns
.endc

.end
