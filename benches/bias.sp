bias block start-up from a supply ramp of 10 ns and of 10 us, into three PMOS mirror loads on vbp
.param vdd=3.3 vddd=1.2

* SUPPLIES
vfast vdd_fast 0 pwl(0 0 10n {vdd})
vslow vdd_slow 0 pwl(0 0 10u {vdd})

* FAST RAMP
xbias_fast vdd_fast 0 ibias_fast bias
xdiode_fast vbp_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=8u l=1u ng=1    $ the column's local diode
vibias_fast vbp_fast ibias_fast 0
xwire_fast vbp_fast 0 cparasitic c=10f
xtail_fast tail_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=64u l=1u ng=8
vtail_fast tail_fast tail_load_fast 0
rtail_fast tail_load_fast 0 10k                                    $ puts the tail drain near 1.6 V at 160 uA
xlocal_fast local_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=4u l=1u ng=1
rlocal_fast local_fast 0 100k
xreplica_fast replica_fast vbp_fast vdd_fast vdd_fast sg13_hv_pmos w=12u l=1u ng=2
rreplica_fast replica_fast 0 62k

* SLOW RAMP
xbias_slow vdd_slow 0 ibias_slow bias
xdiode_slow vbp_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=8u l=1u ng=1    $ the column's local diode
vibias_slow vbp_slow ibias_slow 0
xwire_slow vbp_slow 0 cparasitic c=10f
xtail_slow tail_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=64u l=1u ng=8
vtail_slow tail_slow tail_load_slow 0
rtail_slow tail_load_slow 0 10k
xlocal_slow local_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=4u l=1u ng=1
rlocal_slow local_slow 0 100k
xreplica_slow replica_slow vbp_slow vdd_slow vdd_slow sg13_hv_pmos w=12u l=1u ng=2
rreplica_slow replica_slow 0 62k

.save vtail_fast#branch vtail_slow#branch v(vdd_fast) v(vdd_slow)
.tran 1n 15u 0 2n

.control
run
wrdata startup_fast.txt vtail_fast#branch v(vdd_fast)
wrdata startup_slow.txt vtail_slow#branch v(vdd_slow)
quit
.endc

.end
