.subckt feedback vdda vssa sum out bl rst rstb hold holdb vsw

* SWITCH PMOS WELL
* Both switch PMOS share one n-well on the switch rail vsw, which holds its level against vdda and vddd.
* A well at vdda would put 3.6 V between the well and a gate driven to vssa.

* FEEDBACK CAPACITOR
xcf sum out cap_cmim w=8.11u l=8.11u                        ; 100 fF with the 40 aF/um edge term

* RESET SWITCH
* The reset dummy is below half of the switch, because the amplifier drains part of the switch charge
* through out while the gate falls, and the shifter turns the dummy on about 2 ns after the switch opens.
* Both dummy ratios were set by simulation of the whole column with the level shifters driving.
xmr out rst sum vssa sg13_hv_nmos w=4u l=0.45u ng=1         ; about 0.6 kohm, halves the lag of the reset loop's feedback pole
xmrp out rstb sum vsw sg13_hv_pmos w=0.3u l=0.4u ng=1       ; off at 0.3 V, smallest, keeps the gate pair of a TG
xmrd sum rstb sum vssa sg13_hv_nmos w=1.69u l=0.45u ng=1    ; dummy, 0.42 of xmr

* HOLD SWITCH
xmh bl holdb sum vssa sg13_hv_nmos w=2u l=0.45u ng=1        ; 1.2 kohm at slow, pole with the bitline above 1 GHz
xmhp bl hold sum vsw sg13_hv_pmos w=0.3u l=0.4u ng=1        ; as xmrp
xmhd sum hold sum vssa sg13_hv_nmos w=1.23u l=0.45u ng=1    ; dummy, 0.62 of xmh

* WELL
* The switch well is on vsw, not on a supply. Its junction to the substrate is the kit's ddnwpsub at
* 2.2 V reverse bias, entered as a fixed capacitance because signoff refuses ddnwpsub in a schematic.
xw_well vsw vssa cparasitic c=8.8f                         ; 3 x 5 um, 15 um2 and 16 um of edge

.ends feedback
