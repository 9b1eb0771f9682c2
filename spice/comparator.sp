* Relaxation oscillator comparator

.subckt comparator vdda vssa inp inn out icmp

* bias mirror
XMB  icmp icmp vssa vssa sg13_lv_nmos w=3u l=1u ng=3   ; diode for the 3 uA icmp leg, long L for matching
XMT  tail icmp vssa vssa sg13_lv_nmos w=3u l=1u ng=3   ; 3 uA tail, 1:1 with icmp for speed
XMS  out  icmp vssa vssa sg13_lv_nmos w=1.5u l=1u ng=1 ; 1.5 uA sink, matches XMP3 at balance

* input pair
XMN1 x inp tail vssa sg13_lv_nmos w=4u l=0.5u ng=4    ; W/L 8 for weak inversion, L above minimum for tail headroom at 0.5 V, 1 um fingers for the common-centroid units
XMN2 y inn tail vssa sg13_lv_nmos w=4u l=0.5u ng=4    ; matches XMN1

* mirror load
XMP1 y y vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1     ; diode on the inn side makes out rise as inp passes inn
XMP2 x y vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1   ; minimum area, node x sets the trip delay

* second stage
XMP3 out x vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 ; 1.5 times XMP2 for zero systematic offset

.ends comparator
