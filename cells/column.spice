.subckt column vdda vddd vssa vref bl out rst_ph hold_ph ibias
xcolbias vdda vssa ibias vbp colbias
xrail vdda vddd vssa vsw rail
xota vdda vssa vref sum out vbp x cz vbp6 tail drain6 ota
xnuller vdda vssa vbp vbp6 x cz out n17 shift nuller
xfeedback vdda vssa sum out bl rst rstb hold holdb vsw feedback
xshift_rst vddd vssa rst_ph rst rstb vsw levelshift
xshift_hold vddd vssa hold_ph hold holdb vsw levelshift

* WIRE LOADS
* Estimates, from Metal2/Metal3 runs at about 0.1 fF/um plus vias, for the wiring between the blocks and
* inside the feedback cell and the shifters, which are not drawn. The drawn OTA, nuller and bias bring their
* own extracted wiring, and the nuller abuts the OTA, so x and cz carry no estimate of their own.
xw_sum sum vssa cparasitic c=12f      $ OTA input pin to Cf and both TGs
xw_bl bl vssa cparasitic c=8f         $ pin to hold TG
xw_out out vssa cparasitic c=15f      $ OTA output pin to Cf, reset TG and the ADC pin
xw_vbp vbp vssa cparasitic c=10f      $ local diode to the OTA and nuller
xw_rst rst vssa cparasitic c=6f
xw_rstb rstb vssa cparasitic c=6f
xw_hold hold vssa cparasitic c=6f
xw_holdb holdb vssa cparasitic c=6f

* WELL JUNCTIONS
* n-wells that sit on no supply, with the n-well to substrate junction of the kit, from the area and
* perimeter of each drawn well (layout/wells.py). The extraction gives none of them. The figures are the
* capacitance at the running bias, at tt.
xj_tail tail vssa ddnwpsub ab=223.2e-12 pb=59.76e-6      $ input pair, 33 fF
xj_drain6 drain6 vssa ddnwpsub ab=91.41e-12 pb=38.36e-6  $ M6c, 18 fF
xj_vbp6 vbp6 vssa ddnwpsub ab=29.10e-12 pb=22.52e-6      $ M11c, 11 fF
xj_n17 n17 vssa ddnwpsub ab=7.84e-12 pb=11.32e-6         $ M17c, 8 fF
xj_shift shift vssa ddnwpsub ab=9.05e-12 pb=12.32e-6     $ M18, 8.5 fF
.ends column
