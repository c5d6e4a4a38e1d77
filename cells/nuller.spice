.subckt nuller vdda vssa vbp vbp6 x cz out n17 shift

* REPLICA
* M13 is one finger of M7 at its current density, and M15 holds its drain at the output level, so the
* top of M13 follows V(x) as M7's drain-induced shift moves it. M12 at the same density puts M16's gate
* one VGS12 above that, and M16 sees the overdrive of M7 at any output from 0.3 to about 0.65 V.
xm14 gate vbp vdda vdda sg13_hv_pmos w=12u l=1u ng=2       ; 1.5 x the reference, 30 uA
xm12 gate gate top vssa sg13_hv_nmos w=12u l=0.6u ng=1     ; diode at M7's density
xm15 top shift d13 vssa sg13_hv_nmos w=12u l=0.6u ng=1     ; cascode, d13 one VGS15 below shift
xm13 d13 top vssa vssa sg13_hv_nmos w=12u l=0.6u ng=1      ; one finger of M7

* DRAIN LEVEL
* shift sits one VSG18 above out. M17 hangs on vbp6, not vbp, because shift carries the whole output
* step and its drain overlap would otherwise kick the main bias line. M14 stays on vbp: on vbp6 the
* output step modulated M16 through it and cost 0.6 ns of settling. n17 and shift are ports for the
* junctions of the wells of M17c and M18, which the parent adds.
xm17 n17 vbp6 vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1    ; 3 uA
xm17c shift vssa n17 n17 sg13_hv_pmos w=0.5u l=0.5u ng=1   ; gate on vssa, keeps M17 off the full supply while vbp6 starts
xm18 vssa out shift shift sg13_hv_pmos w=1u l=0.5u ng=1    ; follower, VSG18 close to VGS15

* START-UP
* vbp6 starts after vbp, so M14 drives gate before shift is up and M15 can pass the replica current.
* M19 then lifts n17 from gate, and M17c passes it on to shift. Without M19 gate rose to vdda during the
* supply ramp and M16 saw the whole supply from gate to bulk. M19 once lifted shift directly, which put
* shift 0.4 V above the n17 well of M17c when the bias started within the ramp. M19 also clamps gate
* while the replica is still off, which a 0.5 um M19 left at 3.45 V at ss, 0 C, 3.6 V. Running, gate
* sits at most 0.55 V above n17 and M19 is off.
xm19 n17 n17 gate vdda sg13_hv_pmos w=2u l=1u ng=1         ; well at vdda for a high threshold; gate below 3.15 V at start-up

* NULLING RESISTOR
xm16 cz gate x vssa sg13_hv_nmos w=10u l=0.6u ng=2         ; triode, about 3 kohm, zero near 0.6 of p2

.ends nuller
