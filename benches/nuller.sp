nuller M16 resistance from cz to x, with x at the level of M7 carrying 300 uA
.param vdd=3.3 vddd=1.2

* SUPPLIES
* The bench diodes hang on their own supply, so vvdda carries the nuller's current alone.
vvdda vdda 0 {vdd}
vvref vref 0 {vdd}

* BIAS LINES
xdiode_bp vbp vbp vref vref sg13_hv_pmos w=8u l=1u ng=1
ibp vbp 0 20u
xdiode_bp6 vbp6 vbp6 vref vref sg13_hv_pmos w=6u l=0.5u ng=1
ibp6 vbp6 0 30u

* X LEVEL
* A diode of M7's size at M7's current sets the level, and an ideal source copies it onto x.
idiode_x 0 nx 300u
xdiode_x nx nx 0 0 sg13_hv_nmos w=120u l=0.6u ng=10
ex x 0 nx 0 1
vout out 0 0.6

* NULLER
* M16 is the only dc path to cz, which therefore sits at x with no current in M16.
xdut vdda 0 vbp vbp6 x cz out n17 shift nuller
xj_n17 n17 0 ddnwpsub ab=7.84e-12 pb=11.32e-6
xj_shift shift 0 ddnwpsub ab=9.05e-12 pb=12.32e-6
itest 0 cz dc 0 ac 1m                 $ 1 mA, so the volts across M16 read as kohm

.control
op
let idd_ua = -i(vvdda) * 1e6
let x_v = v(x)
print idd_ua x_v

ac lin 1 1k 1k
let r16_kohm = mag(v(cz) - v(x))
print r16_kohm
quit
.endc

.end
