.subckt colbias vdda vddd vssa ibias vbp

* LOCAL DIODE
xmpd vbp vbp vdda vdda sg13_hv_pmos w=8u l=1u ng=1       $ as MB3, 20 uA for every l=1u mirror of the column
xmnc vbp vcg ibias vssa sg13_hv_nmos w=16u l=1u ng=2     $ cascode, ibias held one VGS below vcg

* CASCODE GATE
xmpg vcg vbp vdda vdda sg13_hv_pmos w=2u l=1u ng=1       $ 5 uA
xmng1 vcg vcg n1 vssa sg13_hv_nmos w=2u l=2u ng=1
xmng2 n1 n1 vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xmcg vssa vcg vssa vssa sg13_hv_nmos w=10u l=10u ng=1     $ gate capacitor, keeps vcg still against vssa
xmst vcg vddd vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1   $ start-up, gate on vddd keeps VSG under 2.5 V

.ends colbias
