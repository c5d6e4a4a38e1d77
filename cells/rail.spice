.subckt rail vdda vddd vssa vbp vsw

* RAIL
xmdio vsw vsw vdda vdda sg13_hv_pmos w=4u l=1u ng=4
xmbleed vsw vddd vssa vssa sg13_hv_nmos w=1u l=3u ng=1

.ends rail
