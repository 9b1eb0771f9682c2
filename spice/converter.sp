* voltage-to-current converter

.subckt converter vdda vssa en s0 s1 s2 s3 s4 s5 iosc icmp
XELEM ielem vsense vssa ptat_element
XOTA vdda vssa tap vsense pg iota en vi_ota
XMIR vdda pg pc top iosc icmp iota ielem pmos_mirror
XLAD vdda vssa top tap s0 s1 s2 s3 s4 s5 trim_ladder
XSTART vdda vssa en pg top vi_startup
.ends converter
