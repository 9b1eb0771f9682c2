* PTAT sensing element

.subckt ptat_element ielem vsense vssa vdda fg

* stack the self-cascode pair, unit W = 3.5 um, L = 4 um, M1 six units and M2 one
* W/L = 0.875 holds the pair in moderate inversion, where its own curvature is small and
* nearly the same at tt, ss and ff. Wider units bend vsense down at the cold end and
* spread it over the corners, narrower ones raise the current gain towards 0.2.
XM1 ielem gate vsense vssa sg13_lv_nmos w=21u l=4u ng=6
XM2 vsense gate vssa vssa sg13_lv_nmos w=3.5u l=4u ng=1

* drive the gates from M1's drain
* The follower is narrow and long, so it runs in strong inversion near its zero-TC point.
* M1 keeps more than 0.2 V of drain-source voltage at ff and 110 C, and ielem stays near
* 0.8 V at ss and -40 C. A wide follower in weak inversion leaves M1 in triode when hot.
XMF vdda fg gate vssa sg13_lv_nmos w=0.3u l=10u ng=1

* pull the gates down with one more unit
* Diode-connected beside M2, it carries about the element current at every corner and
* temperature, and its conductance keeps the gate pole well above the follower loop's
* crossover.
XMP gate gate vssa vssa sg13_lv_nmos w=3.5u l=4u ng=1

* compensate the follower loop, 0.5 pF
XC ielem vssa cap_cmim w=18.2u l=18.2u

.ends ptat_element
