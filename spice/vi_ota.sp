* converter OTA

.subckt vi_ota vdda vssa inp inn out iota en

* enable inverter
XMEP enb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN enb en vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* bias from the mirror, 1 uA in, 0.15 uA to the PMOS bias diode
XMNB iota iota vssa vssa sg13_lv_nmos w=4u l=2u ng=2
XMNP pb iota vssa vssa sg13_lv_nmos w=0.6u l=2u ng=1
XMPB pb pb vdda vdda sg13_lv_pmos w=2u l=2u ng=1

* input pair, 0.3 uA tail
* The inn device is kept small because its gate leakage lands on vsense.
XMPT tail pb vdda vdda sg13_lv_pmos w=4u l=2u ng=2
XMIP x inp tail vdda sg13_lv_pmos w=2u l=1u ng=1
XMIN m inn tail vdda sg13_lv_pmos w=2u l=1u ng=1
XMLM m m vssa vssa sg13_lv_nmos w=1u l=2u ng=1
XMLX x m vssa vssa sg13_lv_nmos w=1u l=2u ng=1

* second stage, 1.8 uA
XMP2 out pb vdda vdda sg13_lv_pmos w=24u l=2u ng=12
XMN2 out x vssa vssa sg13_lv_nmos w=12u l=2u ng=12

* Miller capacitor 1.3 pF
XCC out x cap_cmim w=29.4u l=29.4u

* power down
XMOFF1 pb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMOFF2 x enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFF3 iota enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends vi_ota
