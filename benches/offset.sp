prasettle offset: input offset of the OTA in unity gain at 0.3 V after a supply ramp

* SUPPLY AND REFERENCE
vvdda vdda 0 pwl(0 0 2u {vdd})
vvref vref_src 0 0.3
rvref vref_src vref 1k

* AMPLIFIER
xbias vdda 0 ibias n1 bias
xcolbias vdda 0 ibias vbp colbias
xw_ibias ibias 0 cparasitic c=0.9p
xota vdda 0 vref out out vbp x cz vbp6 tail drain6 ota
xnuller vdda 0 vbp vbp6 x cz out n17 shift nuller
xw_vbp vbp 0 cparasitic c=10f

* WELL JUNCTIONS
* As in cells/column.spice and cells/colamp.spice.
xj_tail tail 0 ddnwpsub ab=223.2e-12 pb=59.76e-6
xj_drain6 drain6 0 ddnwpsub ab=91.41e-12 pb=38.36e-6
xj_vbp6 vbp6 0 ddnwpsub ab=29.10e-12 pb=22.52e-6
xj_n17 n17 0 ddnwpsub ab=7.84e-12 pb=11.32e-6
xj_shift shift 0 ddnwpsub ab=9.05e-12 pb=12.32e-6
xj_n1 n1 0 ddnwpsub ab=10.08e-12 pb=13.48e-6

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
