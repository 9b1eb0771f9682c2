* hibtherm analog top
.subckt hibtherm_analog VDDA VSSA en vref s0 s1 s2 s3 s4 s5 osc_out

* converter
Xelement ielem vsense VSSA VDDA ielem ptat_element
Xota VDDA VSSA tap vsense pg iota en vi_ota
Xladder VDDA VSSA top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup VDDA VSSA en pg top vi_startup
Xmirror VDDA VSSA pg top iosc icmp iota ielem pmos_mirror

* oscillator
Xoscillator VDDA VSSA iosc icmp vref osc_out relax_osc

* wire load estimates
Cw_vsense vsense VSSA 5f
Cw_tap tap VSSA 5f
Cw_pg pg VSSA 10f
Cw_top top VSSA 5f
Cw_iosc iosc VSSA 5f
Cw_icmp icmp VSSA 5f
.ends hibtherm_analog
