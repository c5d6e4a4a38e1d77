bias block: output current against the column's vdda, and start-up from supply ramps of 10 ns and 10 us
.param vdd=3.3 vddd=1.2
.include ../cells/colbias.spice

* MS5 WELL
* The drawn n-well of MS5 at n1 (layout/wells.py) is 10.08 um2 with 13.48 um of edge, about 8 fF.

* COLUMN SUPPLY
* The bias sits on the corner's supply and its output drives one column's local bias, the diode and the
* cascode of colbias, through the farthest column's wire. Only the column's vdda is swept.
vbias vdd_bias 0 {vdd}
vcolumn vdd_column 0 {vdd}
xbias vdd_bias 0 ibias n1 bias
xj_n1 n1 0 ddnwpsub ab=10.08e-12 pb=13.48e-6
vout ibias ibias_wire 0
xwire ibias_wire 0 cparasitic c=0.9p
xcolbias vdd_column 0 ibias_wire vbp colbias
xtail tail vbp vdd_column vdd_column sg13_hv_pmos w=64u l=1u ng=8
rtail tail 0 10k

* FAST RAMP
vfast vdd_fast 0 pwl(0 0 10n {vdd})
xbias_fast vdd_fast 0 ibias_fast n1_fast bias
xj_n1_fast n1_fast 0 ddnwpsub ab=10.08e-12 pb=13.48e-6
xwire_fast ibias_fast 0 cparasitic c=0.9p
xcolbias_fast vdd_fast 0 ibias_fast vbp_fast colbias
xtail_fast tail_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=64u l=1u ng=8
vtail_fast tail_fast tail_load_fast 0
rtail_fast tail_load_fast 0 10k                                    $ puts the tail drain near 1.6 V at 160 uA
xlocal_fast local_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=4u l=1u ng=1
rlocal_fast local_fast 0 100k
xreplica_fast replica_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=12u l=1u ng=2
rreplica_fast replica_fast 0 62k

* SLOW RAMP
vslow vdd_slow 0 pwl(0 0 10u {vdd})
xbias_slow vdd_slow 0 ibias_slow n1_slow bias
xj_n1_slow n1_slow 0 ddnwpsub ab=10.08e-12 pb=13.48e-6
xwire_slow ibias_slow 0 cparasitic c=0.9p
xcolbias_slow vdd_slow 0 ibias_slow vbp_slow colbias
xtail_slow tail_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=64u l=1u ng=8
vtail_slow tail_slow tail_load_slow 0
rtail_slow tail_load_slow 0 10k
xlocal_slow local_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=4u l=1u ng=1
rlocal_slow local_slow 0 100k
xreplica_slow replica_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=12u l=1u ng=2
rreplica_slow replica_slow 0 62k

.save vout#branch vtail_fast#branch vtail_slow#branch v(vdd_fast) v(vdd_slow)

.control
* OUTPUT AGAINST THE COLUMN SUPPLY
dc vcolumn 3.0 3.6 0.05
wrdata output.txt vout#branch

* START-UP
tran 1n 15u 0 2n
wrdata startup_fast.txt vtail_fast#branch v(vdd_fast)
wrdata startup_slow.txt vtail_slow#branch v(vdd_slow)
quit
.endc

.end
