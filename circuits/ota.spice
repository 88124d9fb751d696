* cuneslope class AB OTA
.subckt ota VDD VSS INP INN OUT GP GN VBP VCP VCN

* tail and input pair
XM0 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; eight VBP units for 8 uA
XM1 DIODEN INN TAIL TAIL sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; weak inversion keeps Vsg low, small gate keeps the VX pole high
XM2 DIODEP INP TAIL TAIL sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u       ; matched to XM1

* diode loads and quarter mirrors into the gate node
XM3 DIODEN DIODEN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; 4 uA at VBN density
XM4 DIODEP DIODEP VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; matched to XM3
XM5 GN DIODEN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; quarter of XM3
XM6 MIRC DIODEP VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; quarter of XM4
XM29 MIRP VCN MIRC VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; holds XM6 near the diode Vds
XM7 MIRP MIRP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 1 uA at VBP density
XM8 GP MIRP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; matched to XM7

* floating class AB control
XM9 GN FLOATP GP VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; copy of XM15
XM10 GP FLOATN GN VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; copy of XM12

* translinear bias of the floating pair
XM11 FLOATN VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; half a VBP unit
XM12 FLOATN FLOATN STACKN VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as XM10
XM13 STACKN STACKN VSS VSS sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; four output units set about 1 uA idle
XM14 FLOATP NBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 0.5 uA
XM15 FLOATP FLOATP STACKP VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as XM9
XM16 STACKP STACKP VDD VDD sg13_lv_pmos w=4u l=1u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; four output units set about 1 uA idle
XM17 NBIAS VBP VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; half a VBP unit
XM18 NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; reference for XM14

* output pair, four units each like the replicas
XM19 SRCP GP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; PMOS unit
XM20 SRCP GP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM21 SRCP GP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM22 SRCP GP VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM23 SNKN GN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; NMOS unit
XM24 SNKN GN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM25 SNKN GN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM26 SNKN GN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM27 OUT VCP SRCP VDD sg13_lv_pmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; cascode unit as in the replicas
XM28 OUT VCN SNKN VSS sg13_lv_nmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; narrow so that VX leaves it in saturation at ff_hot

* Miller compensation
XC1 OUT ZEROP cap_cmim w=5.6u l=5.6u                                                       ; 47 fF
XR1 ZEROP GP VSS rppd w=0.5u l=295u b=0                                                    ; 150 kOhm puts the zero near the unity-gain frequency
XC2 OUT ZERON cap_cmim w=5.6u l=5.6u                                                       ; 47 fF
XR2 ZERON GN VSS rppd w=0.5u l=295u b=0                                                    ; 150 kOhm
.ends ota
