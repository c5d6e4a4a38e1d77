* Column rig: supplies, clock, sequencer through d_cosim, bitline and charge sink, charge meter, ADC sampler
* and Cf meter. The deck that includes it sets tper, trel, the int_cycles bits (cyc3..cyc0, 0 or 1), the sink
* level source vlevel and the ADC preset source vpreset.

* SUPPLIES
vvdda vdda 0 pwl(0 0 50n {vdd})
vvddd vddd 0 pwl(0 0 50n {vddd})
vmeter vdda_meter 0 pwl(0 0 50n {vdd})
vneg vneg 0 -2

* REFERENCE
vvref vref_src 0 0.3
rvref vref_src vref 1k                 $ reference buffer's output impedance

* CLOCK AND CONTROL PINS
vclk clk_src 0 pulse(0 {vddd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_src clk_pad 100
xclkbuf clk clk_pad vddd 0 sg13g2_buf_2
* rst_n is released mid-cycle soon after the supply ramp, so the sequencer's wake count starts there. start
* is held low until four cycles after trel, so the first reset ends on the fifth clock edge after trel and
* the decks' conversions keep their times.
vrstn rstn_src 0 pwl(0 0 61n 0 61.1n {vddd})
rrstn rstn_src rstn_pad 100
xrstnbuf rstn rstn_pad vddd 0 sg13g2_buf_2
vstart start 0 pwl(0 0 {trel+4*tper} 0 {trel+4*tper+100p} {vddd})
vcyc3 cyc3 0 {vddd*cyc3}
vcyc2 cyc2 0 {vddd*cyc2}
vcyc1 cyc1 0 {vddd*cyc1}
vcyc0 cyc0 0 {vddd*cyc0}

* SEQUENCER
* d_cosim takes the first node of a bracket as the vector's top bit. The input bridge has one threshold,
* because an unknown state between two thresholds reads as a second clock edge in the RTL.
.model to_digital adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p
ain [cyc3 cyc2 cyc1 cyc0 start rstn clk] [dcyc3 dcyc2 dcyc1 dcyc0 dstart drstn dclk] to_digital
aseq [dcyc3 dcyc2 dcyc1 dcyc0 dstart drstn dclk] [dvalid dtrack dhold dint drst] sequencer_rtl
aout [dvalid dtrack dhold dint drst] [valid_raw track_raw hold_raw int_raw rst_raw] to_analog
xrstbuf rst_ph rst_raw vddd 0 sg13g2_buf_2
xholdbuf hold_ph hold_raw vddd 0 sg13g2_buf_2
xintbuf int_ph int_raw vddd 0 sg13g2_buf_2
xtrackbuf track track_raw vddd 0 sg13g2_buf_2
xvalidbuf valid valid_raw vddd 0 sg13g2_buf_2

* COLUMN
xdut vdda vddd 0 vref bl out rst_ph hold_ph colamp
cbl bl 0 100f                          $ bitline

* CHARGE SINK
* A 2 ns window after int_ph rises gates a degenerated NMOS sink, so the array never gives charge back.
.model window_delay d_inverter(rise_delay=2n fall_delay=2n)
.model window_and d_and(rise_delay=10p fall_delay=10p)
.model window_analog dac_bridge(out_low=0 out_high=1 t_rise=500p t_fall=500p)
aintlate dint dint_late_b window_delay
awindow [dint dint_late_b] dwindow window_and
awinout [dwindow] [window] window_analog
bgate gate_src 0 v = v(vneg) + v(window) * v(level)
rgate gate_src sink_gate 2k
vsense bl sink_drain 0                 $ ammeter for the delivered charge
xsink sink_drain sink_gate sink_source vneg sg13_hv_nmos w=2u l=1u
rdegen sink_source vneg 20k

* CHARGE METER
* The sink current is copied into 1 pF, so v(qmeter) in volts is the charge delivered so far in pC. The
* meter is held at zero until 260 ns, because the operating point leaves the ideal integrator at an
* arbitrary voltage, which at 100 C reached thousands of volts and cost the readings their digits.
fmeter 0 qmeter vsense 1
cmeter qmeter 0 1p
rmeter qmeter 0 1e15
.model clear_switch sw(vt=0.5 vh=0.01 ron=1 roff=1e15)
vmeter_clear meter_clear 0 pwl(0 1 260n 1 260.1n 0)
smeter_clear qmeter 0 meter_clear 0 clear_switch

* ADC SAMPLER
* The ADC samples when track falls at the end of hold and converts with its switch open through idle,
* reset and the first gap. Its capacitor keeps the sample until the falling rst_ph that ends the next reset,
* where the decks read it, and is then preset to a residue by vpreset during the first gap, as a SAR
* array leaves it. The preset opens with the rising track at once, so it never meets the sampling switch.
.model preset_gate d_nor(rise_delay=1n fall_delay=10p)
apreset [dtrack dhold drst] dpreset preset_gate
apresetout [dpreset] [preset] to_analog
.model adc_switch sw(vt={vddd/2} vh=0.01 ron=300 roff=1e12)
sadc out adc track 0 adc_switch
spreset adc adc_preset preset 0 adc_switch
cadc adc 0 1p

* CF METER
* A second feedback instance with both switches open, its output ramped over the signal range.
xmeter vdda_meter 0 meter_sum meter_out meter_bl meter_rst meter_rstb meter_hold meter_holdb meter_vsw feedback
xmeter_bias vdda_meter 0 meter_ibias meter_n1 bias
xmeter_colbias vdda_meter 0 meter_ibias meter_vbp colbias
xmeter_rail vdda_meter vddd 0 meter_vsw rail
xmeter_rst vddd 0 0 meter_rst meter_rstb meter_vsw levelshift
xmeter_hold vddd 0 vddd meter_hold meter_holdb meter_vsw levelshift
vmeter_sum meter_sum 0 0.3
vmeter_bl meter_bl 0 0.3
vmeter_out meter_out 0 pwl(0 0.3 100n 0.3 300n 0.9 320n 0.9)
