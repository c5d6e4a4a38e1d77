.include column.spice

.subckt colamp vdda vddd vssa vref bl out rst_ph hold_ph
xbias vdda vssa ibias bias
xcolumn vdda vddd vssa vref bl out rst_ph hold_ph ibias column

* IBIAS WIRE
* The wire from the bias cell to the farthest of 64 columns, about 5 mm of Metal2.
xw_ibias ibias vssa cparasitic c=0.9p
.ends colamp
