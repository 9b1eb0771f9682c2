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
* 24 um2 a side is about the most that keeps the inn gate current below 0.01 % of the
* element current at ff and 110 C, where the gate overlap tunnelling grows with area.
XMPT tail pb vdda vdda sg13_lv_pmos w=4u l=2u ng=2
XMIP x inp tail vdda sg13_lv_pmos w=12u l=2u ng=2
XMIN m inn tail vdda sg13_lv_pmos w=12u l=2u ng=2

* mirror load, 108 um2 a side for low flicker
* W/L = 1/3 keeps m near 0.13 V at ff and 110 C, where the loads need 4 UT of drain
* voltage, and low enough at ss and -40 C for the pair to stay saturated.
XMLM m m vssa vssa sg13_lv_nmos w=6u l=18u ng=2
XMLX x m vssa vssa sg13_lv_nmos w=6u l=18u ng=2

* second stage, 1.8 uA
* XMN2 runs a little below the loads' current density to make up for its shorter length,
* so that x sits at m from 30 to 110 C at ff and the offset does not bend up when hot.
XMP2 out pb vdda vdda sg13_lv_pmos w=24u l=2u ng=12
XMN2 out x vssa vssa sg13_lv_nmos w=20u l=6u ng=4

* Miller capacitor 3 pF, sized for up to 8 pF of mirror gates on out
* The top plate is on x, so that the bottom plate's substrate capacitance loads out.
XCC x out cap_cmim w=45u l=45u

* power down
XMOFF1 pb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMOFF2 x enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMOFF3 iota enb vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends vi_ota
