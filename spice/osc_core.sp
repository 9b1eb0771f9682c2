* Timing capacitor and reset switch

.subckt osc_core vssa cap rst

XC1 cap vssa cap_cmim w=25.3u l=25.3u                 ; 0.96 pF, with about 20 fF of switch, comparator and wire gives 2 MHz at 1 uA
XMR cap rst vssa vssa sg13_lv_nmos w=2u l=0.13u ng=2  ; about 0.5 ns discharge constant at ss, minimum L for the highest off-state Vth

.ends osc_core
