.subckt column vdda vddd vssa vref bl out rst_ph hold_ph ibias
xcolbias vdda vddd vssa ibias vbp colbias
xrail vdda vddd vssa vsw rail
xota vdda vssa vref sum out vbp x cz vbp6 ota
xnuller vdda vssa vbp vbp6 x cz out nuller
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
.ends column
