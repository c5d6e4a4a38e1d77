.subckt rail vdda vddd vssa vsw

* REFERENCE
* Two NMOS diodes and the follower's VSG set the level, so it tracks the thresholds and not the supplies.
* The diodes take their current from vsw through xrref, about VSG(xm1) / 80 kohm, so neither vdda nor
* vddd reaches it.
xrref vsw ref vssa rppd w=0.5u l=150u b=0                  ; 80 kohm, 10 uA, ref follows vsw within 15 ns at start-up
xmr1 ref ref mid vssa sg13_hv_nmos w=16u l=1u ng=2         ; wide, near threshold, little of Veff's spread
xmr2 mid mid vssa vssa sg13_hv_nmos w=16u l=1u ng=2        ; as xmr1

* START-UP
* vsw = ref with no current through the diodes is a second solution. While the diodes carry no current,
* stop follows vdda one PMOS diode down and xmst1 and xmst2 pull the pass gate down, so vsw rises with the
* supply ramp and the pass device never holds the whole supply. xmk ends the kick as the diodes start to
* conduct. The kick takes its gate drive from vdda, because one from vddd came too late at ss, 0 C and
* left vsw low while vdda reached 3.6 V. xmvd keeps vsw within one threshold of vddd during the ramp,
* because the shifter latch nodes follow vddd from their inputs and their wells are on vsw.
xmpa na na vdda vdda sg13_hv_pmos w=1u l=2u ng=1           ; diode, keeps stop one VSG below vdda
xmpu stop vssa na na sg13_hv_pmos w=1u l=1u ng=1           ; pull-up, a few uA until xmk takes it
xmk stop mid vssa vssa sg13_hv_nmos w=32u l=1u ng=4        ; twice xmr2, ends the kick as the diodes start to conduct
xmst1 gx stop kick vssa sg13_hv_nmos w=2u l=1u ng=1        ; cascode for xmst2, gx at most vdda less one VSG
xmst2 kick stop vssa vssa sg13_hv_nmos w=2u l=1u ng=1      ; strong enough that vsw follows the ramp at ff, 100 C
xmkb kick mid vssa vssa sg13_hv_nmos w=1u l=1u ng=1        ; holds kick at vssa once running
xmvd vddd vddd vsw vssa sg13_hv_nmos w=1u l=1u ng=1        ; vsw follows vddd up during the ramp

* FOLDED FLIPPED FOLLOWER
xm1 fold ref vsw vsw sg13_hv_pmos w=16u l=0.5u ng=2        ; follower, vsw one VSG above ref
xmf fold mid vssa vssa sg13_hv_nmos w=24u l=1u ng=3        ; 1.5 x xmr2, 15 uA into the fold
xmc gx ref fold vssa sg13_hv_nmos w=4u l=1u ng=1           ; folding cascode, frees the pass gate from vsw
xmx gx gx vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1          ; diode, keeps gx low-impedance and tied to vdda
xm2 vsw gx vdda vdda sg13_hv_pmos w=4u l=0.5u ng=4         ; pass, four fingers of xmx

* DECOUPLING
xmcap vssa vsw vssa vssa sg13_hv_nmos w=15u l=15u ng=1     ; 1 pF gate capacitor, 225 um2

* WELL
* The follower's n-well is on vsw, not on a supply. Its junction to the substrate is the kit's ddnwpsub
* at 2.2 V reverse bias, entered as a fixed capacitance because signoff refuses ddnwpsub in a schematic.
xw_well vsw vssa cparasitic c=11f                          ; 5 x 6 um, 30 um2 and 22 um of edge

.ends rail
