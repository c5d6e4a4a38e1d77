prasettle convert: conversions of 0, 15, 30, 45, 60, 0, 100 and 0 fC on the whole column
.param vdd=3.3 vddd=1.2
.param tper=5n trel=401n
.param cyc3=0 cyc2=1 cyc1=1 cyc0=1
.include ../cells/colamp.spice
.include column.inc

* CHARGE PER CONVERSION
* Sink gate drive above vneg for about 15, 30, 45, 60 and 100 fC in a 2 ns window. Conversion k starts
* with its reset near 397.5n + k*95n, and its drive is set 12.5 ns into that reset.
.param drive15=1.13 drive30=1.42 drive45=1.70 drive60=1.99 drive100=2.76
vlevel level 0 pwl(0 0 505n 0 505.1n {drive15} 600n {drive15} 600.1n {drive30} 695n {drive30} 695.1n {drive45}
+ 790n {drive45} 790.1n {drive60} 885n {drive60} 885.1n 0 980n 0 980.1n {drive100} 1075n {drive100} 1075.1n 0)

* ADC RESIDUE
* The preset starts at 0 V before the first conversion and then takes turns between 0.9 V and 0 V, so
* the kick of the closing ADC switch is seen from both sides.
vpreset adc_preset 0 pwl(0 0 450n 0 450.1n 0.9 545n 0.9 545.1n 0 640n 0 640.1n 0.9 735n 0.9 735.1n 0
+ 830n 0 830.1n 0.9 925n 0.9 925.1n 0 1020n 0 1020.1n 0.9 1115n 0.9 1115.1n 0)

* DEVICE VOLTAGE
* Every node of every device of the column, written with the waveforms below for the stress measurement.
* The list is generated from the cells by benches/measure.py save-lines (make stress).
.include ../build/stress/convert.inc

.save v(out) v(adc) v(rst_ph) v(hold_ph) v(int_ph) v(vddd) v(qmeter) i(vvdda) i(vmeter_sum) v(meter_out)
* valid, rst_n and the clock also go into the rawfile, where measure.py checks the valid marks.
.save v(valid) v(rstn) v(clk)

.control
tran 20p 1190n
write stress.raw

* HELD OUTPUTS
* Conversion k is sampled when track falls at the end of its hold and read at the falling rst_ph that ends
* the next reset, late in the ADC's window. reset<k> is the output when the reset switch of conversion k opens.
let half = vecmax(v(vddd)) / 2
meas tran held0 find v(adc) when v(rst_ph)=$&half fall=2
meas tran held1 find v(adc) when v(rst_ph)=$&half fall=3
meas tran held2 find v(adc) when v(rst_ph)=$&half fall=4
meas tran held3 find v(adc) when v(rst_ph)=$&half fall=5
meas tran held4 find v(adc) when v(rst_ph)=$&half fall=6
meas tran held5 find v(adc) when v(rst_ph)=$&half fall=7
meas tran held6 find v(adc) when v(rst_ph)=$&half fall=8
meas tran held7 find v(adc) when v(rst_ph)=$&half fall=9
meas tran reset0 find v(out) when v(rst_ph)=$&half fall=1
meas tran reset1 find v(out) when v(rst_ph)=$&half fall=2
meas tran reset2 find v(out) when v(rst_ph)=$&half fall=3
meas tran reset3 find v(out) when v(rst_ph)=$&half fall=4
meas tran reset4 find v(out) when v(rst_ph)=$&half fall=5
meas tran reset5 find v(out) when v(rst_ph)=$&half fall=6
meas tran reset6 find v(out) when v(rst_ph)=$&half fall=7
meas tran reset7 find v(out) when v(rst_ph)=$&half fall=8

* DELIVERED CHARGE
* The charge meter before each conversion's transfer, when its reset switch opens, and after it, when its
* hold switch opens.
meas tran qa0 find v(qmeter) when v(rst_ph)=$&half fall=1
meas tran qa1 find v(qmeter) when v(rst_ph)=$&half fall=2
meas tran qa2 find v(qmeter) when v(rst_ph)=$&half fall=3
meas tran qa3 find v(qmeter) when v(rst_ph)=$&half fall=4
meas tran qa4 find v(qmeter) when v(rst_ph)=$&half fall=5
meas tran qa5 find v(qmeter) when v(rst_ph)=$&half fall=6
meas tran qa6 find v(qmeter) when v(rst_ph)=$&half fall=7
meas tran qa7 find v(qmeter) when v(rst_ph)=$&half fall=8
meas tran qb0 find v(qmeter) when v(hold_ph)=$&half rise=1
meas tran qb1 find v(qmeter) when v(hold_ph)=$&half rise=2
meas tran qb2 find v(qmeter) when v(hold_ph)=$&half rise=3
meas tran qb3 find v(qmeter) when v(hold_ph)=$&half rise=4
meas tran qb4 find v(qmeter) when v(hold_ph)=$&half rise=5
meas tran qb5 find v(qmeter) when v(hold_ph)=$&half rise=6
meas tran qb6 find v(qmeter) when v(hold_ph)=$&half rise=7
meas tran qb7 find v(qmeter) when v(hold_ph)=$&half rise=8

* SUPPLY
* Four whole conversions, from the falling rst_ph of conversion 1 to that of conversion 5.
meas tran supply_from when v(rst_ph)=$&half fall=2
meas tran supply_to when v(rst_ph)=$&half fall=6
meas tran supply_current avg i(vvdda) from=$&supply_from to=$&supply_to
meas tran meter_current avg i(vmeter_sum) from=120n to=280n
meas tran meter_low find v(meter_out) at=120n
meas tran meter_high find v(meter_out) at=280n
let meter_slope = (meter_high - meter_low) / 160n
print meter_slope

* SUPPLY BY PHASE
* The same four conversions, with the current counted only while the phase's own signal is high, so the
* gaps between phases belong to none of them. Hold includes the idle cycle.
let draw_ua = -i(vvdda) * 1e6
let reset_on = v(rst_ph) gt half
let integrate_on = v(int_ph) gt half
let hold_on = v(hold_ph) gt half
let reset_draw = draw_ua * reset_on
let integrate_draw = draw_ua * integrate_on
let hold_draw = draw_ua * hold_on
meas tran supply_volts avg v(vdda) from=$&supply_from to=$&supply_to
meas tran reset_share avg reset_on from=$&supply_from to=$&supply_to
meas tran integrate_share avg integrate_on from=$&supply_from to=$&supply_to
meas tran hold_share avg hold_on from=$&supply_from to=$&supply_to
meas tran reset_mean avg reset_draw from=$&supply_from to=$&supply_to
meas tran integrate_mean avg integrate_draw from=$&supply_from to=$&supply_to
meas tran hold_mean avg hold_draw from=$&supply_from to=$&supply_to
let current_reset_ua = reset_mean / reset_share
let current_integrate_ua = integrate_mean / integrate_share
let current_hold_ua = hold_mean / hold_share
let power_reset_mw = current_reset_ua * supply_volts * 1e-3
let power_integrate_mw = current_integrate_ua * supply_volts * 1e-3
let power_hold_mw = current_hold_ua * supply_volts * 1e-3
print current_reset_ua current_integrate_ua current_hold_ua
print power_reset_mw power_integrate_mw power_hold_mw

* BITLINE SWING
* Distance of the bitline from vref while the 60 fC conversion integrates, which spans its transfer.
meas tran swing_from when v(int_ph)=$&half rise=5
meas tran swing_to when v(int_ph)=$&half fall=5
let bl_offset = v(bl) - v(vref)
let bl_distance = abs(bl_offset)
meas tran bl_lowest min bl_offset from=$&swing_from to=$&swing_to
meas tran bl_farthest max bl_distance from=$&swing_from to=$&swing_to
let bl_low_mv = bl_lowest * 1e3
let bl_swing_mv = bl_farthest * 1e3
print bl_low_mv bl_swing_mv
quit
.endc
.end
