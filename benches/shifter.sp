shifter: level shifters into the reset and hold switches, delay of the reset switch
.param vdd=3.3 vddd=1.2

* SUPPLIES
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvref vref 0 0.3

* PHASES
* One conversion of the nominal sequence (reset 25 ns, gap and integrate 45 ns, hold and idle 20 ns),
* then the next reset. Edges of 0.2 ns through 100 ohm into the kit buffers.
vrst rst_src 0 pwl(0 {vddd} 25n {vddd} 25.2n 0 90n 0 90.2n {vddd} 115n {vddd} 115.2n 0)
vhold hold_src 0 pwl(0 0 70n 0 70.2n {vddd} 90n {vddd} 90.2n 0)
rrst rst_src rst_a 100
rhold hold_src hold_a 100
xbufr rst_ph rst_a vddd 0 sg13g2_buf_2
xbufh hold_ph hold_a vddd 0 sg13g2_buf_2
crst_ph rst_ph 0 10f
chold_ph hold_ph 0 10f

* SHIFTERS AND SWITCHES
xbias vdda 0 ibias n1 bias
xcolbias vdda 0 ibias vbp colbias
xrail vdda vddd 0 vsw rail
xlsr vddd 0 rst_ph rst rstb vsw levelshift
xlsh vddd 0 hold_ph hold holdb vsw levelshift
xfb vdda 0 sum out bl rst rstb hold holdb vsw feedback
crst rst 0 5f
crstb rstb 0 5f
chold hold 0 5f
choldb holdb 0 5f

* SURROUNDING LOADS
* sum and out are held at vref through 1 kohm in place of the amplifier. out carries the 1 pF ADC
* capacitor and bl the 100 fF bitline.
rsum sum vref 1k
csum sum 0 80f
rout out vref 1k
cout out 0 1p
rbl bl vref 1meg
cbl bl 0 100f

.save v(rst_ph) v(hold_ph) v(sum) v(out) v(bl) v(rst) v(rstb) v(hold) v(holdb) v(vdda) v(vddd) v(vsw)

.control
tran 10p 140n

* RESET SWITCH TIMING
* Delays run from the 50% point of rst_ph at the buffer output, which is the rst_ph pin of the amplifier.
* The reset TG counts as open once rst is below v(sum) + 0.3 V, about 0.5 V short of threshold, and as
* closed once rst is 1.2 V above v(sum). The PMOS half is left out because its gate drive never exceeds
* 0.3 V against a threshold near 1 V, so it conducts nothing at these levels.
let half = vecmax(v(vddd))/2
let nmos_drive = v(rst) - v(sum)
meas tran t_fall when v(rst_ph)=$&half fall=1 td=110n
meas tran t_open when nmos_drive=0.3 fall=1 td=110n
meas tran t_rise when v(rst_ph)=$&half rise=1 td=85n
meas tran t_closed when nmos_drive=1.2 rise=1 td=85n
let reset_open_ns = (t_open - t_fall)/1n
let reset_close_ns = (t_closed - t_rise)/1n

print reset_open_ns reset_close_ns

* SWITCH RAIL
* Level 35 ns after the reset edge, headroom to vdda, gate drive of an NMOS switch above a 0.3 V summing
* node, the dip after the hold edge at 70.2 ns and what is left of it 15 ns later, when the ADC samples.
meas tran rail_level_v find v(vsw) at=60n
meas tran supply_level find v(vdda) at=60n
meas tran rail_low min v(vsw) from=70n to=90n
meas tran rail_sample find v(vsw) at=85.2n
let rail_headroom_v = supply_level - rail_level_v
let switch_drive_v = rail_level_v - 0.3
let rail_dip_mv = (rail_level_v - rail_low) * 1e3
let rail_residue_mv = (rail_sample - rail_level_v) * 1e3
print rail_headroom_v switch_drive_v rail_dip_mv rail_residue_mv
quit
.endc

.end
