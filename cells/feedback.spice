.subckt feedback vdda vssa sum out bl rst rstb hold holdb vsw

* SWITCH PMOS WELLS
* Each switch PMOS well sits on the rail of its own level shifter (nw from the reset shifter, nwh from the
* hold shifter), not on vdda, because at vdda = 3.6 V a well at vdda would put 3.6 V between the well and
* a gate driven to vssa. A well taken from the higher of the two gate lines instead was pulled down to
* about 0.7 V in the instant when both lines are low, and an overloaded output then forward-biased the
* switch drain by 0.7 V.

* FEEDBACK CAPACITOR
xcf sum out cap_cmim w=8.11u l=8.11u                        ; 100 fF with the 40 aF/um edge term

* RESET SWITCH
* The reset dummy is 0.38 of the switch, not half, because the amplifier drains part of the switch charge
* through out while the gate falls, and the shifter turns the dummy on about 2 ns after the switch opens.
* Both dummy ratios were set by simulation of the whole column with the level shifters driving.
xmr out rst sum vssa sg13_hv_nmos w=4u l=0.45u ng=1         ; about 0.6 kohm, halves the lag of the reset loop's feedback pole
xmrp out rstb sum vsw sg13_hv_pmos w=0.5u l=0.4u ng=1        ; off at 0.3 V, small, offsets part of the NMOS gate feedthrough
xmrd sum rstb sum vssa sg13_hv_nmos w=1.53u l=0.45u ng=1    ; dummy, 0.38 of xmr
xmrpd sum rst sum vsw sg13_hv_pmos w=0.2u l=0.4u ng=1        ; dummy, 0.4 of xmrp

* HOLD SWITCH
xmh bl holdb sum vssa sg13_hv_nmos w=2u l=0.45u ng=1        ; 1.2 kohm at slow, pole with the bitline above 1 GHz
xmhp bl hold sum vsw sg13_hv_pmos w=0.5u l=0.4u ng=1        ; same as xmrp
xmhd sum hold sum vssa sg13_hv_nmos w=1.12u l=0.45u ng=1    ; dummy, 0.56 of xmh
xmhpd sum holdb sum vsw sg13_hv_pmos w=0.28u l=0.4u ng=1    ; dummy, 0.56 of xmhp

.ends feedback
