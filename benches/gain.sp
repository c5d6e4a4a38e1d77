prasettle gain: conversions of 0 to 66 fC rising, then falling, on the whole column
.param vdd=3.3 vddd=1.2
.param tper=5n trel=401n
.param cyc3=0 cyc2=1 cyc1=1 cyc0=1
.include ../cells/colamp.spice
.include column.inc

* CHARGE PER CONVERSION
* Sink gate drive above vneg for about 6, 21, 36, 51 and 66 fC at the slow corner, which spans outputs of
* 0.3 to 0.9 V on its 110 fF. Conversion k starts with its reset near 397.5n + k*95n, and its drive is set
* 12.5 ns into that reset. The first and the last conversion carry no charge.
.param drive6=0.93 drive21=1.25 drive36=1.53 drive51=1.81 drive66=2.16
vlevel level 0 pwl(0 0 505n 0 505.1n {drive6} 600n {drive6} 600.1n {drive21} 695n {drive21} 695.1n {drive36}
+ 790n {drive36} 790.1n {drive51} 885n {drive51} 885.1n {drive66} 980n {drive66} 980.1n {drive66}
+ 1075n {drive66} 1075.1n {drive51} 1170n {drive51} 1170.1n {drive36} 1265n {drive36} 1265.1n {drive21}
+ 1360n {drive21} 1360.1n {drive6} 1455n {drive6} 1455.1n 0)
vpreset adc_preset 0 0.6

.save v(adc) v(rst_ph) v(hold_ph) v(vddd) v(qmeter) i(vmeter_sum) v(meter_out)

.control
tran 20p 1570n

* HELD OUTPUTS AND CHARGE
* As in the convert bench: held<k> late in the ADC's window, the charge meter around each transfer.
let half = vecmax(v(vddd)) / 2
meas tran held0 find v(adc) when v(rst_ph)=$&half fall=2
meas tran held1 find v(adc) when v(rst_ph)=$&half fall=3
meas tran held2 find v(adc) when v(rst_ph)=$&half fall=4
meas tran held3 find v(adc) when v(rst_ph)=$&half fall=5
meas tran held4 find v(adc) when v(rst_ph)=$&half fall=6
meas tran held5 find v(adc) when v(rst_ph)=$&half fall=7
meas tran held6 find v(adc) when v(rst_ph)=$&half fall=8
meas tran held7 find v(adc) when v(rst_ph)=$&half fall=9
meas tran held8 find v(adc) when v(rst_ph)=$&half fall=10
meas tran held9 find v(adc) when v(rst_ph)=$&half fall=11
meas tran held10 find v(adc) when v(rst_ph)=$&half fall=12
meas tran held11 find v(adc) when v(rst_ph)=$&half fall=13
meas tran qa0 find v(qmeter) when v(rst_ph)=$&half fall=1
meas tran qa1 find v(qmeter) when v(rst_ph)=$&half fall=2
meas tran qa2 find v(qmeter) when v(rst_ph)=$&half fall=3
meas tran qa3 find v(qmeter) when v(rst_ph)=$&half fall=4
meas tran qa4 find v(qmeter) when v(rst_ph)=$&half fall=5
meas tran qa5 find v(qmeter) when v(rst_ph)=$&half fall=6
meas tran qa6 find v(qmeter) when v(rst_ph)=$&half fall=7
meas tran qa7 find v(qmeter) when v(rst_ph)=$&half fall=8
meas tran qa8 find v(qmeter) when v(rst_ph)=$&half fall=9
meas tran qa9 find v(qmeter) when v(rst_ph)=$&half fall=10
meas tran qa10 find v(qmeter) when v(rst_ph)=$&half fall=11
meas tran qa11 find v(qmeter) when v(rst_ph)=$&half fall=12
meas tran qb0 find v(qmeter) when v(hold_ph)=$&half rise=1
meas tran qb1 find v(qmeter) when v(hold_ph)=$&half rise=2
meas tran qb2 find v(qmeter) when v(hold_ph)=$&half rise=3
meas tran qb3 find v(qmeter) when v(hold_ph)=$&half rise=4
meas tran qb4 find v(qmeter) when v(hold_ph)=$&half rise=5
meas tran qb5 find v(qmeter) when v(hold_ph)=$&half rise=6
meas tran qb6 find v(qmeter) when v(hold_ph)=$&half rise=7
meas tran qb7 find v(qmeter) when v(hold_ph)=$&half rise=8
meas tran qb8 find v(qmeter) when v(hold_ph)=$&half rise=9
meas tran qb9 find v(qmeter) when v(hold_ph)=$&half rise=10
meas tran qb10 find v(qmeter) when v(hold_ph)=$&half rise=11
meas tran qb11 find v(qmeter) when v(hold_ph)=$&half rise=12
meas tran meter_current avg i(vmeter_sum) from=120n to=280n
meas tran meter_low find v(meter_out) at=120n
meas tran meter_high find v(meter_out) at=280n
let meter_slope = (meter_high - meter_low) / 160n
print meter_slope
quit
.endc
.end
