* PTAT sensing element

.subckt ptat_element ielem vsense vssa

* unit device W = 0.6 um, L = 0.3 um, M1 has 13 units and M2 one
* Unit size was picked from a temperature scan of this pair in the kit's PSP models. Deeper weak inversion left a sublinear vsense (5 to 30 C two-point residual), while this density cancels most of it.
XM1 ielem ielem vsense vssa sg13_lv_nmos w=7.8u l=0.3u ng=13
XM2 vsense ielem vssa vssa sg13_lv_nmos w=0.6u l=0.3u ng=1

* wire load estimates
CWIELEM ielem vssa 3f
CWVSENSE vsense vssa 3f
.ends ptat_element
