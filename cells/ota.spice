.subckt ota vdda vssa inp inn out vbp x cz vbp6 tail drain6

* INPUT STAGE
* The pair's n-well sits on its own common source, so no device of the pair sees more than about 1.5 V
* to its well and the well can never lag the source during a supply ramp. tail and drain6 are ports only
* so that the parent can hang the junctions of their wells on them, because no extraction gives them.
xm5 tail vbp vdda vdda sg13_hv_pmos w=64u l=1u ng=8        ; 8 x the 20 uA reference, 160 uA
xm1 mir inn tail tail sg13_hv_pmos w=48u l=0.8u ng=8       ; gm1 near 0.5 mS, small input C for beta
xm2 x inp tail tail sg13_hv_pmos w=48u l=0.8u ng=8         ; matches M1, WL 38 um2 for offset
xm3 s3 mir vssa vssa sg13_hv_nmos w=80u l=2u ng=8          ; VGS3 = VGS7 within 20 mV, so M1 and M2 see one VDS
xm4 s4 mir vssa vssa sg13_hv_nmos w=80u l=2u ng=8          ; matches M3, 160 um2 each for offset
xm3c mir vcas s3 vssa sg13_hv_nmos w=16u l=0.6u ng=4       ; wide-swing cascode, keeps M1's drain at VGS3
xm4c x vcas s4 vssa sg13_hv_nmos w=16u l=0.6u ng=4         ; lifts the first-stage gain by about 5 dB

* CASCODE BIAS
xm20 vcas vbp vdda vdda sg13_hv_pmos w=1u l=1u ng=1        ; 2.5 uA
xm21 vcas vcas vssa vssa sg13_hv_nmos w=1u l=8u ng=1       ; weak diode, puts M3 and M4 about 0.1 V into saturation

* OUTPUT STAGE BIAS
* M6 and its cascode are biased from a local 30 uA stack with short devices, so the output step that
* reaches vbp6 and vbpc through M6c is gone within a few ns and never reaches vbp.
xm8 local vbp vdda vdda sg13_hv_pmos w=2u l=1u ng=1        ; 5 uA
xm9 local local vssa vssa sg13_hv_nmos w=2u l=2u ng=1
xm10 vbpc local vssa vssa sg13_hv_nmos w=12u l=2u ng=3     ; 6 x M9, 30 uA into the stack
xm11 vbp6 vbp6 vdda vdda sg13_hv_pmos w=6u l=0.5u ng=1     ; M6 / 10
xm11c vbpc vbpc vbp6 vbp6 sg13_hv_pmos w=6u l=0.5u ng=1    ; M6c / 10, own well like M6c

* OUTPUT STAGE
xm6 drain6 vbp6 vdda vdda sg13_hv_pmos w=60u l=0.5u ng=10  ; 300 uA for slew into 1.3 pF, short for a light vbp6
xm6c out vbpc drain6 drain6 sg13_hv_pmos w=60u l=0.5u ng=10 ; well on its source, at most 3.2 V to out
xm7 out x vssa vssa sg13_hv_nmos w=120u l=0.6u ng=10       ; Veff near 0.16 V, gm7 near 3.2 mS, L rated for vdda

* COMPENSATION
xcc out cz cap_cmim w=14.6u l=14.6u                        ; 0.32 pF

.ends ota
