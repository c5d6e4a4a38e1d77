prasettle ota: open-loop gain and unity-gain frequency of the OTA alone at an output of 0.6 V
.param vdd=3.3

* SUPPLY AND REFERENCE
vvdda vdda 0 {vdd}
vvref vref 0 0.6
xreference vbp vbp vdda vdda sg13_hv_pmos w=8u l=1u ng=1
iref vbp 0 20u

* AMPLIFIER
* A 3 kohm resistor stands in for the nuller between x and cz.
xota vdda 0 vref inn out vbp x cz vbp6 tail drain6 ota
rnull x cz 3k
cload out 0 1p
xj_tail tail 0 ddnwpsub ab=223.2e-12 pb=59.76e-6
xj_drain6 drain6 0 ddnwpsub ab=91.41e-12 pb=38.36e-6
xj_vbp6 vbp6 0 ddnwpsub ab=29.10e-12 pb=22.52e-6

* LOOP
* The inductor closes unity feedback for the operating point and is open from 1 Hz up, where the
* capacitor drives inn alone. Their resonance sits near 5 uHz, far below the sweep.
lloop out inn 1e9
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1

.save v(out) v(inn) i(vvdda)

.control
op
let out_v = v(out)
let supply_ua = -i(vvdda) * 1e6
set operating = $curplot

ac dec 20 1 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let dc_gain_db = loop_db[0]
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_deg when loop_db=0 fall=1
let ugf_mhz = ugf_hz / 1e6
let phase_margin_deg = 180 + loop_phase_deg
let out_v = {$operating}.out_v
let supply_ua = {$operating}.supply_ua
print dc_gain_db ugf_mhz phase_margin_deg out_v supply_ua
quit
.endc

.end
