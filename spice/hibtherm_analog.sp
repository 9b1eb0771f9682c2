* hibtherm analog top

.subckt hibtherm_analog VDDA VSSA en vref s0 s1 s2 s3 s4 s5 osc_out

* converter
Xelement ielem vsense VSSA VDDA ielem ptat_element
Xota VDDA VSSA tap vsense pg iota en vi_ota
Xladder VDDA VSSA top tap s0 s1 s2 s3 s4 s5 trim_ladder
Xstartup VDDA VSSA en pg top vi_startup
Xmirror VDDA VSSA pg top iosc icmp iota ielem pmos_mirror

* oscillator
Xcomparator VDDA VSSA iosc vref trip icmp comparator
Xcore VSSA iosc rst osc_core
Xbuffer VDDA VSSA trip osc_out rst icmp level_buffer

.ends hibtherm_analog
