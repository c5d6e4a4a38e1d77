prasettle offset: input offset of the OTA in unity gain at 0.3 V after a supply ramp

* SUPPLY AND REFERENCE
vvdda vdda 0 pwl(0 0 2u {vdd})
vvddd vddd 0 pwl(0 0 2u {vddd})
vvref vref_src 0 0.3
rvref vref_src vref 1k

* AMPLIFIER
xbias vdda 0 ibias bias
xcolbias vdda vddd 0 ibias vbp colbias
xw_ibias ibias 0 cparasitic c=0.9p
xota vdda 0 vref out out vbp x cz vbp6 ota
xnuller vdda 0 vbp vbp6 x cz out nuller
xw_vbp vbp 0 cparasitic c=10f

* ADC LOAD
rsw out adc 300
cadc adc 0 1p

.save v(out) v(vref) i(vvdda)
.tran 5n 6u

.control
run
let difference = v(out) - v(vref)
meas tran offset_v avg difference from=5u to=6u
meas tran supply_a avg i(vvdda) from=5u to=6u
let offset_mv = offset_v * 1e3
let supply_ua = -supply_a * 1e6
print offset_mv supply_ua
.endc

.end
