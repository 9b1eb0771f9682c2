* Level-restoring buffer with reset stretch

.subckt level_buffer vdda vssa in out outb bias

* input inverter
XMN1 inb in vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 ; threshold near 0.45 V, the comparator peaks well below VDDA
XMP1 inb in vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1   ; fast release edge, its delay falls with VDDA

* stretch delay
* The stretch node is discharged by a copy of the comparator bias, so the stretch scales
* with the charging time. At tt and fast_hot it rises with VDDA to offset the gate delays that
* fall, but at slow_cold it falls with VDDA.
XMN2 d1 inb ds vssa sg13_lv_nmos w=0.3u l=0.13u ng=1  ; switch for the sink
XMNS ds bias vssa vssa sg13_lv_nmos w=1u l=1u ng=1    ; one third of the comparator's 3 uA diode
XMP2 d1 inb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 ; fast, must finish within the comparator high time
XCD  d1 vssa cap_cmim w=1.27u l=1.27u                  ; 2.6 fF, since the drawn d1 wiring adds 2.1 fF where 1 fF was planned
XMN3 inbd d1 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP3 inbd d1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* reset NAND
XMN4 outb inb  n4   vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMN5 n4   inbd vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
XMP4 outb inb  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the reset gate, about 10 fF
XMP5 outb inbd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* output driver
XMN6 out outb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 10 fF logic pin
XMP6 out outb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

.ends level_buffer
