.subckt colbias vdda vssa ibias vbp

* LOCAL DIODE
* The ibias wire ends on the source of xmnc, which vcg holds against vssa, so the wire's capacitance to
* the substrate never sits on vbp. vbp's own load is the gates of the column's PMOS mirrors, whose
* capacitance goes mostly to vdda. About 30 fF still reaches vssa (wiring, the drain of xmnc and the
* drain overlaps of the mirrors), which alone left 4 mV on every VSG for a 50 mV vdda step, so xmcp
* adds 0.27 pF to vdda and about halves that.
xmpd vbp vbp vdda vdda sg13_hv_pmos w=8u l=1u ng=1       $ as MB3, 20 uA for every l=1u mirror of the column
xmcp vdda vbp vdda vdda sg13_hv_pmos w=8u l=8u ng=1      $ gate capacitor to vdda
xmnc vbp vcg ibias vssa sg13_hv_nmos w=16u l=1u ng=2     $ cascode, ibias near 1.23 V, 0.53 V beyond its Vdsat at slow

* CASCODE GATE
* vbp feeds its own reference through xmpg, a positive loop while the wire holds the source of xmnc. It
* stays damped as long as the gate capacitance exceeds (I of xmpg / I of xmpd) times the wire's, 0.12 pF
* for 0.9 pF, so xmpg is kept at 1/8 of the diode and xmcg gives 0.2 pF. More capacitance would slow the
* start-up, because vcg then creeps up on the current of xmpg alone.
xmpg vcg vbp vdda vdda sg13_hv_pmos w=1u l=1u ng=1       $ 2.5 uA
xmng1 vcg vcg n1 vssa sg13_hv_nmos w=1u l=3u ng=1        $ two diodes put vcg near 2.3 V, so the bias's output cascode
xmng2 n1 n1 vssa vssa sg13_hv_nmos w=1u l=3u ng=1        $ keeps 0.16 V beyond its Vdsat at slow
xmcg vssa vcg vssa vssa sg13_hv_nmos w=6u l=8u ng=1      $ gate capacitor to vssa, keeps vcg still

* START-UP
* With no current in the column vbp sits near vdda, and the diode xmsu pulls vcg up behind it during the
* supply ramp. Once vbp is a VSG below vdda it stays below vcg, and xmsu is off. Its drain is on vbp, not
* vdda, so that no NMOS drain meets the substrate with the whole supply.
xmsu vbp vbp vcg vssa sg13_hv_nmos w=1u l=1u ng=1        $ start-up, off once running (VGS -0.03 V at tt, +0.24 V at fast under body effect)

.ends colbias
