prasettle supply: held output of a mid-scale conversion after 50 mV steps on vdda and vddd
.param vdd=3.3 vddd=1.2
.param tper=5n trel=401n
.param cyc3=0 cyc2=1 cyc1=1 cyc0=1
.csparam supply_nominal={vdd}
.csparam logic_nominal={vddd}
.include ../cells/colamp.spice
.include column.inc

* CHARGE
* Every conversion takes about 30 fC. The ADC capacitor is preset to a mid-scale residue.
vlevel level 0 1.42
vpreset adc_preset 0 0.6

.save v(adc) v(rst_ph) v(int_ph) v(hold_ph) v(vddd) v(qmeter) i(vmeter_sum) v(meter_out) v(xdut.xcolumn.vsw)

.control
* STEPS
* Conversion k starts its reset near 397.5n + k*95n. Conversions 1, 3, 5 and 7 each get one step of
* 50 mV with a 1 ns edge, 17.5 ns into integrate or 3 ns into hold, and the supply stays up. Conversions
* 0, 2, 4 and 6 carry no step and serve as the reference of the conversion after them, at the same supply.
let first = 397.5n
let period = 95n
let integrate_at = first + 52.5n
let hold_at = first + 78n
let step1 = integrate_at + 1 * period
let step3 = hold_at + 3 * period
let step5 = integrate_at + 5 * period
let step7 = hold_at + 7 * period
let step1_end = step1 + 1n
let step3_end = step3 + 1n
let step5_end = step5 + 1n
let step7_end = step7 + 1n
let supply_one = supply_nominal + 0.05
let supply_two = supply_nominal + 0.1
let logic_one = logic_nominal + 0.05
let logic_two = logic_nominal + 0.1
alter @vvdda[pwl] = [ 0 0 50n $&supply_nominal $&step1 $&supply_nominal $&step1_end $&supply_one $&step3 $&supply_one $&step3_end $&supply_two ]
alter @vvddd[pwl] = [ 0 0 50n $&logic_nominal $&step5 $&logic_nominal $&step5_end $&logic_one $&step7 $&logic_one $&step7_end $&logic_two ]
tran 20p 1190n

* PHASE OF EACH STEP
let half = logic_nominal / 2
meas tran phase1 find v(int_ph) at=$&step1
meas tran phase3 find v(hold_ph) at=$&step3
meas tran phase5 find v(int_ph) at=$&step5
meas tran phase7 find v(hold_ph) at=$&step7
meas tran hold_rise3 when v(hold_ph)=$&half rise=4
meas tran hold_rise7 when v(hold_ph)=$&half rise=8
let hold_delay3 = (step3 - hold_rise3) / 1n
let hold_delay7 = (step7 - hold_rise7) / 1n
print hold_delay3 hold_delay7

* HELD OUTPUTS AND CHARGES
meas tran held0 find v(adc) when v(rst_ph)=$&half fall=2
meas tran held1 find v(adc) when v(rst_ph)=$&half fall=3
meas tran held2 find v(adc) when v(rst_ph)=$&half fall=4
meas tran held3 find v(adc) when v(rst_ph)=$&half fall=5
meas tran held4 find v(adc) when v(rst_ph)=$&half fall=6
meas tran held5 find v(adc) when v(rst_ph)=$&half fall=7
meas tran held6 find v(adc) when v(rst_ph)=$&half fall=8
meas tran held7 find v(adc) when v(rst_ph)=$&half fall=9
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
meas tran meter_current avg i(vmeter_sum) from=120n to=280n
meas tran meter_low find v(meter_out) at=120n
meas tran meter_high find v(meter_out) at=280n
let feedback_f = meter_current / ((meter_high - meter_low) / 160n)
let charge_fc = (qb1 - qa1) * 1e3
print feedback_f charge_fc

* OUTPUT MOVES
* Each stepped conversion against the one before it, less the change of delivered charge over Cf. The
* meter reads the charge in pC as volts.
let supply_vdda_integrate_mv = ((held1 - held0) - ((qb1 - qa1) - (qb0 - qa0)) * 1p / feedback_f) * 1e3
let supply_vdda_hold_mv = ((held3 - held2) - ((qb3 - qa3) - (qb2 - qa2)) * 1p / feedback_f) * 1e3
let supply_vddd_integrate_mv = ((held5 - held4) - ((qb5 - qa5) - (qb4 - qa4)) * 1p / feedback_f) * 1e3
let supply_vddd_hold_mv = ((held7 - held6) - ((qb7 - qa7) - (qb6 - qa6)) * 1p / feedback_f) * 1e3
let cases = vector(4)
let cases[0] = abs(supply_vdda_integrate_mv)
let cases[1] = abs(supply_vdda_hold_mv)
let cases[2] = abs(supply_vddd_integrate_mv)
let cases[3] = abs(supply_vddd_hold_mv)
let supply_step_mv = vecmax(cases)

* RAIL START
* From the end of the supply ramp until vsw last crosses 99% of its level at 390 ns.
meas tran rail_final find v(xdut.xcolumn.vsw) at=390n
let rail_near = 0.99 * rail_final
meas tran rail_reached when v(xdut.xcolumn.vsw)=$&rail_near cross=last from=50n to=390n
let rail_start_us = (rail_reached - 50n) / 1u
print rail_final rail_start_us

* A step that missed its phase voids every figure below.
let placed = (phase1 gt half) & (phase5 gt half) & (phase3 gt half) & (phase7 gt half)
let placed = placed & (hold_delay3 gt 1) & (hold_delay3 lt 6) & (hold_delay7 gt 1) & (hold_delay7 lt 6)
if placed
  print supply_vdda_integrate_mv supply_vdda_hold_mv supply_vddd_integrate_mv supply_vddd_hold_mv
  print supply_step_mv
else
  echo "supply: a step fell outside its phase, no figures"
end
quit
.endc
.end
