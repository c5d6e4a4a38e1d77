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
* Conversion k starts its reset near 397.5n + k*95n. Conversions 2, 4, 6 and 8 each get one step of
* 50 mV with a 1 ns edge, 17.5 ns into integrate or 3 ns into hold, and the supply stays up. Conversions
* 1, 3, 5 and 7 carry no step and serve as the reference of the conversion after them, at the same supply.
* Conversion 0 is left out, because the column's bias lines are still settling at 3.0 V.
let first = 397.5n
let period = 95n
let integrate_at = first + 52.5n
let hold_at = first + 78n
let step_a = integrate_at + 2 * period
let step_b = hold_at + 4 * period
let step_c = integrate_at + 6 * period
let step_d = hold_at + 8 * period
let step_a_end = step_a + 1n
let step_b_end = step_b + 1n
let step_c_end = step_c + 1n
let step_d_end = step_d + 1n
let supply_one = supply_nominal + 0.05
let supply_two = supply_nominal + 0.1
let logic_one = logic_nominal + 0.05
let logic_two = logic_nominal + 0.1
alter @vvdda[pwl] = [ 0 0 50n $&supply_nominal $&step_a $&supply_nominal $&step_a_end $&supply_one $&step_b $&supply_one $&step_b_end $&supply_two ]
alter @vvddd[pwl] = [ 0 0 50n $&logic_nominal $&step_c $&logic_nominal $&step_c_end $&logic_one $&step_d $&logic_one $&step_d_end $&logic_two ]
tran 20p 1285n

* PHASE OF EACH STEP
let half = logic_nominal / 2
meas tran phase_a find v(int_ph) at=$&step_a
meas tran phase_b find v(hold_ph) at=$&step_b
meas tran phase_c find v(int_ph) at=$&step_c
meas tran phase_d find v(hold_ph) at=$&step_d
meas tran hold_rise_b when v(hold_ph)=$&half rise=5
meas tran hold_rise_d when v(hold_ph)=$&half rise=9
let hold_delay_b = (step_b - hold_rise_b) / 1n
let hold_delay_d = (step_d - hold_rise_d) / 1n
print hold_delay_b hold_delay_d

* HELD OUTPUTS AND CHARGES
* Conversion k is read at the falling rst_ph that ends the next reset; its charge runs from the end of
* its reset to the start of its hold.
meas tran held1 find v(adc) when v(rst_ph)=$&half fall=3
meas tran held2 find v(adc) when v(rst_ph)=$&half fall=4
meas tran held3 find v(adc) when v(rst_ph)=$&half fall=5
meas tran held4 find v(adc) when v(rst_ph)=$&half fall=6
meas tran held5 find v(adc) when v(rst_ph)=$&half fall=7
meas tran held6 find v(adc) when v(rst_ph)=$&half fall=8
meas tran held7 find v(adc) when v(rst_ph)=$&half fall=9
meas tran held8 find v(adc) when v(rst_ph)=$&half fall=10
meas tran qa1 find v(qmeter) when v(rst_ph)=$&half fall=2
meas tran qa2 find v(qmeter) when v(rst_ph)=$&half fall=3
meas tran qa3 find v(qmeter) when v(rst_ph)=$&half fall=4
meas tran qa4 find v(qmeter) when v(rst_ph)=$&half fall=5
meas tran qa5 find v(qmeter) when v(rst_ph)=$&half fall=6
meas tran qa6 find v(qmeter) when v(rst_ph)=$&half fall=7
meas tran qa7 find v(qmeter) when v(rst_ph)=$&half fall=8
meas tran qa8 find v(qmeter) when v(rst_ph)=$&half fall=9
meas tran qb1 find v(qmeter) when v(hold_ph)=$&half rise=2
meas tran qb2 find v(qmeter) when v(hold_ph)=$&half rise=3
meas tran qb3 find v(qmeter) when v(hold_ph)=$&half rise=4
meas tran qb4 find v(qmeter) when v(hold_ph)=$&half rise=5
meas tran qb5 find v(qmeter) when v(hold_ph)=$&half rise=6
meas tran qb6 find v(qmeter) when v(hold_ph)=$&half rise=7
meas tran qb7 find v(qmeter) when v(hold_ph)=$&half rise=8
meas tran qb8 find v(qmeter) when v(hold_ph)=$&half rise=9
meas tran meter_current avg i(vmeter_sum) from=120n to=280n
meas tran meter_low find v(meter_out) at=120n
meas tran meter_high find v(meter_out) at=280n
let feedback_f = meter_current / ((meter_high - meter_low) / 160n)
let charge_fc = (qb2 - qa2) * 1e3
print feedback_f charge_fc

* OUTPUT MOVES
* Each stepped conversion against the one before it, less the change of delivered charge over Cf. The
* meter reads the charge in pC as volts.
let supply_vdda_integrate_mv = ((held2 - held1) - ((qb2 - qa2) - (qb1 - qa1)) * 1p / feedback_f) * 1e3
let supply_vdda_hold_mv = ((held4 - held3) - ((qb4 - qa4) - (qb3 - qa3)) * 1p / feedback_f) * 1e3
let supply_vddd_integrate_mv = ((held6 - held5) - ((qb6 - qa6) - (qb5 - qa5)) * 1p / feedback_f) * 1e3
let supply_vddd_hold_mv = ((held8 - held7) - ((qb8 - qa8) - (qb7 - qa7)) * 1p / feedback_f) * 1e3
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
let placed = (phase_a gt half) & (phase_c gt half) & (phase_b gt half) & (phase_d gt half)
let placed = placed & (hold_delay_b gt 1) & (hold_delay_b lt 6) & (hold_delay_d gt 1) & (hold_delay_d lt 6)
if placed
  print supply_vdda_integrate_mv supply_vdda_hold_mv supply_vddd_integrate_mv supply_vddd_hold_mv
  print supply_step_mv
else
  echo "supply: a step fell outside its phase, no figures"
end
quit
.endc
.end
