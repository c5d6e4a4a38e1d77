prasettle settle: a zero-charge conversion, then one of a 400 mV step, with 15-cycle integrates
.param vdd=3.3 vddd=1.2
.param tper=5n trel=250n
.param cyc3=1 cyc2=1 cyc1=1 cyc0=1
.include ../cells/colamp.spice
.include column.inc

* CHARGE
* The first conversion carries no charge and gives the output's zero level. The sink level for the second
* is set while the first runs, so that its step is 400 mV on this corner's Cf. A copy of the sink into a
* bitline held at 0.3 V is fired three times, at levels 1.5 V and 1.8 V and then at the level that a line
* through those two gives for the target. The real sink gets one more step from the third shot along that
* line's slope.
vlevel level 0 0
vadc_preset adc_preset 0 0.6
vcal_level cal_level 0 1.5
vcal_step cal_step 0 pwl(0 0 220n 0 220.1n 0.3 300n 0.3 300.1n 0)
vcal_window cal_window 0 pwl(0 0 200n 0 200.5n 1 202n 1 202.5n 0 240n 0 240.5n 1 242n 1 242.5n 0
+ 320n 0 320.5n 1 322n 1 322.5n 0)
bcal_gate cal_gate_src 0 v = v(vneg) + v(cal_window) * (v(cal_level) + v(cal_step))
rcal_gate cal_gate_src cal_gate 2k
vcal_bl cal_bl 0 0.3
vcal_sense cal_bl cal_drain 0
xcal cal_drain cal_gate cal_source vneg sg13_hv_nmos w=2u l=1u
rcal_degen cal_source vneg 20k
fcal 0 qcal vcal_sense 1
ccal qcal 0 1p
rcal qcal 0 1e15
* The copy's meter is cleared until just before the first shot, as the column's is, because the operating
* point leaves it near 8 kV at the fast corner, where reltol then swamps the 40 mV of a shot.
vcal_clear cal_clear 0 pwl(0 1 190n 1 190.1n 0)
scal_clear qcal 0 cal_clear 0 clear_switch

.save v(out) v(int_ph) v(vddd) i(vmeter_sum) v(meter_out) v(qcal)

.control
* CALIBRATION
stop when time = 300n
stop when time = 340n
tran 10p 500n
meas tran meter_current avg i(vmeter_sum) from=120n to=280n
meas tran meter_low find v(meter_out) at=120n
meas tran meter_high find v(meter_out) at=280n
meas tran cal0 find v(qcal) at=195n
meas tran cal1 find v(qcal) at=235n
meas tran cal2 find v(qcal) at=275n
let feedback_f = meter_current / ((meter_high - meter_low) / 160n)
let target = 0.4 * feedback_f / 1p
let slope = ((cal2 - cal1) - (cal1 - cal0)) / 0.3
let level_third = 1.5 + (target - (cal1 - cal0)) / slope
alter vcal_level dc = level_third
print feedback_f target level_third
resume
meas tran cal3 find v(qcal) at=335n
let drive = level_third + (target - (cal3 - cal2)) / slope
alter vlevel dc = drive
print drive
resume

* WINDOW
* Settling counts from the rising int_ph at the buffer output, ahead of the sink's own window.
let half = vecmax(v(vddd)) / 2
meas tran zero_end when v(int_ph)=$&half fall=1
meas tran transfer_start when v(int_ph)=$&half rise=2
meas tran integrate_end when v(int_ph)=$&half fall=2
wrdata settle.txt v(out)
quit
.endc
.end
