* Relaxation oscillator

.subckt relax_osc vdda vssa iosc icmp vref out

Xcmp   vdda vssa iosc vref trip icmp comparator
Xcore  vssa iosc rst osc_core
Xbuf   vdda vssa trip out rst icmp level_buffer

.ends relax_osc
