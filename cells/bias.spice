.subckt bias vdda vssa ibias n1

* CORE
xmb3 vbp vbp vdda vdda sg13_hv_pmos w=8u l=1u ng=1       $ reference diode, 20 uA at tt for every l=1u mirror
xmb4 vbn vbp vdda vdda sg13_hv_pmos w=8u l=1u ng=1       $ copy of MB3 into MB1
xmb1 vbn vbn vssa vssa sg13_hv_nmos w=8u l=2u ng=1       $ S = 4, 2 um for low CLM
xmb2 d2 vbn src vssa sg13_hv_nmos w=32u l=2u ng=4        $ 4S as four fingers of the MB1 unit
xmb2c vbp vcn d2 vssa sg13_hv_nmos w=16u l=1u ng=2       $ cascode, low Veff so MB2 keeps VDS near 0.8 V
xrb src vssa vssa rppd w=1u l=26.4u b=0                  $ about 6.9 kohm, sets 20 uA at tt

* CASCODE BIAS
* vcn = VGS(MB9) + VGS(MB8) puts the MB2 drain one VGS up, close to MB1's VDS, so the
* current moves about 0.6% from 3.0 to 3.6 V.
xmb5 vcn vbp vdda vdda sg13_hv_pmos w=1u l=2u ng=1       $ about 1.2 uA, kept small for power
xmb8 vcn vcn n9 vssa sg13_hv_nmos w=1u l=1u ng=1         $ near MB2c's current density
xmb9 n9 n9 vssa vssa sg13_hv_nmos w=1u l=4u ng=1         $ near MB1's current density

* START-UP
* While the core is off vcn and vbn are low, MS1 and MS5 pull st up and MS3 drains vbp into vbn.
* Once vcn is up MS1 passes at most 0.5 uA, which MS2 sinks. MS5 keeps MS1 below 2 V drain-source.
* MS6 ties n1 to vdda during a fast ramp. Without it MS1's channel charge pulls n1 to -1 V and
* MS1 sees 4.6 V.
xms1 n1 vcn vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1     $ weak pull-up, long for low standing current
xms5 st vbn n1 n1 sg13_hv_pmos w=0.5u l=1u ng=1          $ own well at n1 (a port for its junction), holds n1 near vbn + |VTP|
xms6 vdda n1 vdda vdda sg13_hv_pmos w=4u l=4u ng=1       $ gate capacitor, 16 um2 against the 10 um2 of MS1
xms2 st vbn vssa vssa sg13_hv_nmos w=2u l=1u ng=1        $ many times stronger than MS1 once vbn is up
xms3 vbp st vbn vssa sg13_hv_nmos w=2u l=1u ng=1         $ injector, VGS near -0.9 V when the core runs

* OUTPUT
* A cascoded copy of MB1 sinks the column's current, so the output moves little with the column's vdda.
* The array adds one such pair for each further column, on vbn and vcn like this one, with its own
* ibias port. The drawn row puts this copy beside MB1 at the centre of MB2's four units.
xmbo ob vbn vssa vssa sg13_hv_nmos w=8u l=2u ng=1        $ copy of MB1, 20 uA, beside MB1 in its row
xmboc ibias vcn ob vssa sg13_hv_nmos w=16u l=1u ng=2     $ cascode, as MB2c, holds ob near vbn

.ends bias
