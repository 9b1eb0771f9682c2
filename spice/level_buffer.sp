* Level-restoring buffer with reset stretch

.subckt level_buffer vdda vssa in out outb

* input inverter
XMN1 inb in vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1  ; threshold near 0.45 V, the comparator peaks well below VDDA
XMP1 inb in vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* stretch delay
XMN2 d1 inb vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1   ; weak pull-down holds the reset about 2 ns after the comparator falls
XMP2 d1 inb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1  ; fast, must finish within the comparator high time
XCD  d1 vssa cap_cmim w=3.5u l=3.5u                      ; 19 fF with XMN2 sets the stretch
XMN3 inbd d1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP3 inbd d1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* reset NAND
XMN4 outb inb  n4   vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMN5 n4   inbd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 outb inb  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the reset gate, about 10 fF
XMP5 outb inbd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* output driver
XMN6 out outb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 10 fF logic pin
XMP6 out outb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* wire load estimates
Cw1 inb  vssa 1f
Cw2 d1   vssa 1f
Cw3 inbd vssa 1f
Cw4 outb vssa 2f
Cw5 out  vssa 2f

.ends level_buffer
