bias start-up with the OTA and nuller as its loads, from supply ramps of 10 ns and 10 us
.param vdd=3.3 vddd=1.2

* SUPPLIES AND REFERENCE
vfast vdd_fast 0 pwl(0 0 10n {vdd})
vslow vdd_slow 0 pwl(0 0 10u {vdd})
vvref vref_src 0 0.3
rvref vref_src vref 1k

* FAST RAMP
* The amplifier runs in unity gain at vref into the ADC load, so the supply current settles only once
* the bias, the local output-stage stack, the replica and the loop have all started.
xbias_fast vdd_fast 0 ibias_fast n1_fast bias
xcolbias_fast vdd_fast 0 ibias_fast vbp_fast colbias
xibias_fast ibias_fast 0 cparasitic c=0.9p
xota_fast vdd_fast 0 vref out_fast out_fast vbp_fast x_fast cz_fast vbp6_fast tail_fast drain6_fast ota
xnuller_fast vdd_fast 0 vbp_fast vbp6_fast x_fast cz_fast out_fast n17_fast shift_fast nuller
xwire_fast vbp_fast 0 cparasitic c=10f
rsw_fast out_fast adc_fast 300
cadc_fast adc_fast 0 1p
xj_tail_fast tail_fast 0 ddnwpsub ab=223.2e-12 pb=59.76e-6
xj_drain6_fast drain6_fast 0 ddnwpsub ab=91.41e-12 pb=38.36e-6
xj_vbp6_fast vbp6_fast 0 ddnwpsub ab=29.10e-12 pb=22.52e-6
xj_n17_fast n17_fast 0 ddnwpsub ab=7.84e-12 pb=11.32e-6
xj_shift_fast shift_fast 0 ddnwpsub ab=9.05e-12 pb=12.32e-6
xj_n1_fast n1_fast 0 ddnwpsub ab=10.08e-12 pb=13.48e-6

* SLOW RAMP
xbias_slow vdd_slow 0 ibias_slow n1_slow bias
xcolbias_slow vdd_slow 0 ibias_slow vbp_slow colbias
xibias_slow ibias_slow 0 cparasitic c=0.9p
xota_slow vdd_slow 0 vref out_slow out_slow vbp_slow x_slow cz_slow vbp6_slow tail_slow drain6_slow ota
xnuller_slow vdd_slow 0 vbp_slow vbp6_slow x_slow cz_slow out_slow n17_slow shift_slow nuller
xwire_slow vbp_slow 0 cparasitic c=10f
rsw_slow out_slow adc_slow 300
cadc_slow adc_slow 0 1p
xj_tail_slow tail_slow 0 ddnwpsub ab=223.2e-12 pb=59.76e-6
xj_drain6_slow drain6_slow 0 ddnwpsub ab=91.41e-12 pb=38.36e-6
xj_vbp6_slow vbp6_slow 0 ddnwpsub ab=29.10e-12 pb=22.52e-6
xj_n17_slow n17_slow 0 ddnwpsub ab=7.84e-12 pb=11.32e-6
xj_shift_slow shift_slow 0 ddnwpsub ab=9.05e-12 pb=12.32e-6
xj_n1_slow n1_slow 0 ddnwpsub ab=10.08e-12 pb=13.48e-6

.save vfast#branch vslow#branch v(vdd_fast) v(vdd_slow)
.tran 1n 15u 0 2n

.control
run
let current_fast = -vfast#branch
let current_slow = -vslow#branch
wrdata startup_fast.txt current_fast v(vdd_fast)
wrdata startup_slow.txt current_slow v(vdd_slow)
quit
.endc

.end
