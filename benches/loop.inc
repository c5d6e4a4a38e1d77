* Core of the loop and operating-point decks. The deck sets level, closed (1 for reset), vinj_ac and iinj_ac.

* SUPPLIES AND REFERENCE
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref_src 0 0.3
rvref vref_src vref 1k

* COLUMN
* The blocks of colamp with the loop opened at the OTA output by the probe below.
xbias vdda 0 ibias n1 bias
xcolbias vdda 0 ibias vbp colbias
xrail vdda vddd 0 vsw rail
xota vdda 0 vref sum out_ota vbp x cz vbp6 tail drain6 ota
xnuller vdda 0 vbp vbp6 x cz out n17 shift nuller
xfeedback vdda 0 sum out bl rst rstb hold holdb vsw feedback
xshift_rst vddd 0 rst_ph rst rstb vsw levelshift
xshift_hold vddd 0 hold_ph hold holdb vsw levelshift
vrst_ph rst_ph 0 {closed*vddd}
vhold_ph hold_ph 0 0

* WIRE LOADS
xw_sum sum 0 cparasitic c=12f
xw_bl bl 0 cparasitic c=8f
xw_out out 0 cparasitic c=15f
xw_vbp vbp 0 cparasitic c=10f
xw_ibias ibias 0 cparasitic c=0.9p

* WELL JUNCTIONS
* As in cells/column.spice and cells/colamp.spice.
xj_tail tail 0 ddnwpsub ab=223.2e-12 pb=59.76e-6
xj_drain6 drain6 0 ddnwpsub ab=91.41e-12 pb=38.36e-6
xj_vbp6 vbp6 0 ddnwpsub ab=29.10e-12 pb=22.52e-6
xj_n17 n17 0 ddnwpsub ab=7.84e-12 pb=11.32e-6
xj_shift shift 0 ddnwpsub ab=9.05e-12 pb=12.32e-6
xj_n1 n1 0 ddnwpsub ab=10.08e-12 pb=13.48e-6

* BITLINE AND ADC
* The ADC switch is closed in integrate and open in reset.
cbl bl 0 100f
rsw out adc {300 + closed*1e12}
cadc adc 0 1p

* OUTPUT LEVEL
* A DC source behind a huge inductor across Cf holds out at level (plus the offset). With the summing
* node's 0.2 pF the inductor resonates near 0.01 Hz, far below the sweep. The sweep starts at 1 kHz,
* above the pole that switch leakage at 100 C puts on the summing node.
lset sum set 1e15
vset out set {level-0.3}

* PROBE
* Middlebrook double injection: a series voltage and a shunt current at the OTA output, one AC run each.
vinj out out_ota dc 0 ac {vinj_ac}
iinj 0 out_ota dc 0 ac {iinj_ac}

* A constant-gm bias has a zero-current solution and the shifters are latches, so the operating point
* starts near the working one.
.nodeset v(ibias)=1.3 v(xcolbias.vcg)=2.4 v(xcolbias.n1)=1.2
.nodeset v(vbp)={vdd-1.05} v(x)=0.8 v(cz)=0.8 v(sum)=0.3 v(bl)=0.3 v(set)=0.3 v(out)={level} v(out_ota)={level}
.nodeset v(tail)=1.2 v(xota.mir)=0.8 v(xota.vcas)=1.25 v(xota.local)=0.8 v(xota.vbpc)={vdd-2.1}
.nodeset v(vbp6)={vdd-1.05} v(drain6)={vdd-1.05} v(xnuller.gate)=1.75 v(xnuller.top)=0.8
.nodeset v(xnuller.d13)={min(level,0.65)} v(shift)={level+0.9} v(n17)={level+0.95} v(xota.s3)=0.25 v(xota.s4)=0.25
.nodeset v(rst)={closed*2.42} v(rstb)={(1-closed)*2.42} v(hold)=0 v(holdb)=2.42
.nodeset v(vsw)=2.42 v(xshift_rst.q)={closed*2.42} v(xshift_rst.qb)={(1-closed)*2.42}
.nodeset v(xshift_rst.qi)={(1-closed)*2.42} v(xshift_rst.qbi)={closed*2.42}
.nodeset v(xshift_hold.q)=0 v(xshift_hold.qb)=2.42
.nodeset v(xshift_hold.qi)=2.42 v(xshift_hold.qbi)=0
.nodeset v(xrail.ref)=1.66 v(xrail.mid)=0.74 v(xrail.gx)={vdd-0.95} v(xrail.fold)=0.75 v(xrail.stop)=0 v(xrail.kick)=0

* OPERATING POINT
* With the well junctions and the column's bias the operating point at slow ran out of the default 100
* Newton iterations, failed its gmin and source stepping and fell back to a state with the output
* latched low. With more iterations it reaches the working point directly.
.options itl1=1000
