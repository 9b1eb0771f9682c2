hibtherm PTAT element vsense at about 0.2 uA

* feed ielem from the supply, 0.2 uA at tt and 27 C
VDDA vdda 0 {vdd}
Rfeed vdda ielem 2.8meg

* close the follower on ielem as hibtherm_analog does
Xelement ielem vsense 0 vdda ielem ptat_element

* load vsense with the OTA's inverting-input device, 0.15 uA from its tail
XMinn 0 vsense tail vdda sg13_lv_pmos w=2u l=1u ng=1
Rtail vdda tail 4meg

* compute kT/q at the run's temperature
* vsense is judged in thermal voltages, so one window holds at -40, 27 and 110 C.
Bthermal ut 0 V=8.617333e-5*(temper+273.15)

.control
save v(vsense) v(ielem) v(ut) v(vdda)
op
let ielem_ua = (v(vdda) - v(ielem))/2.8e6/1u
let vielem = v(ielem)
let vsense_mv = v(vsense)/1m
let vsense_ut = v(vsense)/v(ut)
print ielem_ua vielem vsense_mv vsense_ut
.endc

.end
