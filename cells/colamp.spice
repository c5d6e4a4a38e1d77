.include column.spice

.subckt colamp vdda vddd vssa vref bl out rst_ph hold_ph
xbias vdda vssa ibias n1 bias
xcolumn vdda vddd vssa vref bl out rst_ph hold_ph ibias_column column

* MS5 WELL
* Junction of the bias cell's drawn n-well at n1 (layout/wells.py), about 8 fF at the running bias.
xj_n1 n1 vssa ddnwpsub ab=10.08e-12 pb=13.48e-6

* IBIAS WIRE
* The farthest of 64 columns hangs on about 5 mm of Metal2, taken 1 um wide: 0.9 pF to the substrate, the
* top of its 0.5 to 0.9 pF, and 440 ohm from the kit's 88 mohm/sq, in four pi segments. The kit's
* Rparasitic carries the resistance; its value is this estimate, not an extraction.
xw_ibias0 ibias vssa cparasitic c=0.1125p
xr_ibias1 ibias ibias1 Rparasitic r=110
xw_ibias1 ibias1 vssa cparasitic c=0.225p
xr_ibias2 ibias1 ibias2 Rparasitic r=110
xw_ibias2 ibias2 vssa cparasitic c=0.225p
xr_ibias3 ibias2 ibias3 Rparasitic r=110
xw_ibias3 ibias3 vssa cparasitic c=0.225p
xr_ibias4 ibias3 ibias_column Rparasitic r=110
xw_ibias4 ibias_column vssa cparasitic c=0.1125p
.ends colamp
