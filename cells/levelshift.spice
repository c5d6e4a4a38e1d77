.subckt levelshift vddd vssa in out outb vsw

* LATCH
xmn1 qn in vssa vssa sg13_hv_nmos w=4u l=0.45u ng=2         ; wide, beats the latch PMOS at vddd 1.08 V, ss, 0 C
xmcas qb vddd qn vssa sg13_hv_nmos w=4u l=0.6u ng=2         ; cascode, cuts the input kick that drives qb below vssa
xmn2 q vddd in vssa sg13_hv_nmos w=4u l=0.6u ng=2           ; source driven from in, so no inverter on vddd
xmp1 qb q vsw vsw sg13_hv_pmos w=0.5u l=1u ng=1             ; weak and long, so the pull-downs win
xmp2 q qb vsw vsw sg13_hv_pmos w=0.5u l=1u ng=1             ; matches xmp1

* DRIVERS
* The falling out edge opens the reset switch. It is slowed to about 1.5 ns on purpose, because the share
* of the switch charge that reaches sum then changes least between the corners, and the dummy at sum can
* cancel it within 1 mV at tt, slow and fast. A 2u pull-down left 1.3 mV at the corners.
xmq1 qi q vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1         ; small, light load on the latch
xmq2 qi q vsw vsw sg13_hv_pmos w=1u l=0.5u ng=1             ; twice xmq1 for hole mobility
xmout1 out qi vssa vssa sg13_hv_nmos w=0.75u l=0.6u ng=1    ; weak on purpose, see the note above
xmout2 out qi vsw vsw sg13_hv_pmos w=4u l=0.5u ng=2         ; sub-ns rise into the switch gates and wiring
xmqb1 qbi qb vssa vssa sg13_hv_nmos w=0.5u l=0.6u ng=1      ; same as xmq1
xmqb2 qbi qb vsw vsw sg13_hv_pmos w=1u l=0.5u ng=1          ; same as xmq2
xmoutb1 outb qbi vssa vssa sg13_hv_nmos w=2u l=0.6u ng=1    ; sub-ns fall into the dummy and PMOS gates
xmoutb2 outb qbi vsw vsw sg13_hv_pmos w=4u l=0.5u ng=2      ; same as xmout2

* WELL
* The PMOS well is on vsw, not on a supply. Its junction to the substrate is the kit's ddnwpsub at
* 2.2 V reverse bias, entered as a fixed capacitance because signoff refuses ddnwpsub in a schematic.
xw_well vsw vssa cparasitic c=16f                          ; 4 x 14 um, 56 um2 and 36 um of edge

.ends levelshift
