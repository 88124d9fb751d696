* cuneslope class AB OTA
.subckt ota VDD VSS INP INN OUT GP GN VBP VCP VCN VCO LOWG k=1 wpo=4u lpo=1u wno=1u lno=2u

* size of an instance
* k repeats every device of the first stage and of the class AB bias, so the gate nodes get k
* times the drive. wpo, lpo, wno and lno size the output units, which the converter copies into
* its replicas. The defaults are the reference's amplifier.

* tail and input pair
XM0 TAIL VBP VDD VDD sg13_lv_pmos w=2u l=2u m={8*k} as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; eight VBP units a k, 8 uA at k = 1
XM1 DIODEN INN TAIL TAIL sg13_lv_pmos w=12u l=1u m={k} as=4.08p ad=4.08p ps=24.68u pd=24.68u ; wide, leaves the tail 0.2 V of Vsd at ss_cold
XM2 DIODEP INP TAIL TAIL sg13_lv_pmos w=12u l=1u m={k} as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to XM1

* diode loads and quarter mirrors into the gate nodes
* Each NMOS here is a self-cascode pair: the lower device runs in triode by design and the
* upper one, four times wider, acts as its cascode. This gives the gate nodes four times the
* output resistance of a single device while GN still swings down to 0.2 V.
XM3 LOWN DIODEN VSS VSS sg13_lv_nmos w=1u l=2u m={4*k} as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 4 uA, lower half of the diode
XM3C DIODEN DIODEN LOWN VSS sg13_lv_nmos w=4u l=2u m={4*k} as=1.36p ad=1.36p ps=8.68u pd=8.68u ; upper half
XM4 LOWP DIODEP VSS VSS sg13_lv_nmos w=1u l=2u m={4*k} as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; matched to XM3
XM4C DIODEP DIODEP LOWP VSS sg13_lv_nmos w=4u l=2u m={4*k} as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XM3C
XM5 LOWG DIODEN VSS VSS sg13_lv_nmos w=1u l=2u m={k} as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; quarter of XM3
XM5C GN DIODEN LOWG VSS sg13_lv_nmos w=4u l=2u m={k} as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; quarter of XM3C
XM6 LOWM DIODEP VSS VSS sg13_lv_nmos w=1u l=2u m={k} as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; quarter of XM4
XM6C MIRC DIODEP LOWM VSS sg13_lv_nmos w=4u l=2u m={k} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; quarter of XM4C
XM29 MIRP VCN MIRC VSS sg13_lv_nmos w=1u l=2u m={k} as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; holds XM6C near the diode Vds
XM7 MIRP MIRP VDD VDD sg13_lv_pmos w=2u l=2u m={k} as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 1 uA at VBP density
XM8 GP MIRP VDD VDD sg13_lv_pmos w=2u l=2u m={k} as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; matched to XM7

* floating class AB control
XM9 GN FLOATP GP VDD sg13_lv_pmos w=2u l=1u m={k} as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; copy of XM15
XM10 GP FLOATN GN VSS sg13_lv_nmos w=1u l=1u m={k} as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; copy of XM12

* translinear bias of the floating pair
XM11 FLOATN VBP VDD VDD sg13_lv_pmos w=2u l=2u m={k} as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; one VBP unit, raises GN at the sourcing end
XM12 FLOATN FLOATN STACKN VSS sg13_lv_nmos w=1u l=1u m={k} as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as XM10
XM13 STACKN STACKN VSS VSS sg13_lv_nmos w={wno} l={lno} m={4*k} as={wno*0.34e-6} ad={wno*0.34e-6} ps={2*(wno+0.34e-6)} pd={2*(wno+0.34e-6)} ; four NMOS output units
XM14 FLOATP NBIAS VSS VSS sg13_lv_nmos w=4u l=2u m={k} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 uA, wide so that FLOATP leaves it saturated at ss_cold
XM15 FLOATP FLOATP STACKP VDD sg13_lv_pmos w=2u l=1u m={k} as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as XM9
XM16 STACKP STACKP VDD VDD sg13_lv_pmos w={wpo} l={2*lpo} m={4*k} as={wpo*0.34e-6} ad={wpo*0.34e-6} ps={2*(wpo+0.34e-6)} pd={2*(wpo+0.34e-6)} ; four output units set the idle
XM17 NBIAS VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; one VBP unit
XM18 NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; reference for XM14

* output pair, four units each like the replicas
XM19 SRCP GP VDD VDD sg13_lv_pmos w={wpo} l={lpo} as={wpo*0.34e-6} ad={wpo*0.34e-6} ps={2*(wpo+0.34e-6)} pd={2*(wpo+0.34e-6)} ; PMOS unit
XM20 SRCP GP VDD VDD sg13_lv_pmos w={wpo} l={lpo} as={wpo*0.34e-6} ad={wpo*0.34e-6} ps={2*(wpo+0.34e-6)} pd={2*(wpo+0.34e-6)}
XM21 SRCP GP VDD VDD sg13_lv_pmos w={wpo} l={lpo} as={wpo*0.34e-6} ad={wpo*0.34e-6} ps={2*(wpo+0.34e-6)} pd={2*(wpo+0.34e-6)}
XM22 SRCP GP VDD VDD sg13_lv_pmos w={wpo} l={lpo} as={wpo*0.34e-6} ad={wpo*0.34e-6} ps={2*(wpo+0.34e-6)} pd={2*(wpo+0.34e-6)}
XM23 SNKN GN VSS VSS sg13_lv_nmos w={wno} l={lno} as={wno*0.34e-6} ad={wno*0.34e-6} ps={2*(wno+0.34e-6)} pd={2*(wno+0.34e-6)} ; NMOS unit, long so that GN stays above 0.2 V at ff_hot
XM24 SNKN GN VSS VSS sg13_lv_nmos w={wno} l={lno} as={wno*0.34e-6} ad={wno*0.34e-6} ps={2*(wno+0.34e-6)} pd={2*(wno+0.34e-6)}
XM25 SNKN GN VSS VSS sg13_lv_nmos w={wno} l={lno} as={wno*0.34e-6} ad={wno*0.34e-6} ps={2*(wno+0.34e-6)} pd={2*(wno+0.34e-6)}
XM26 SNKN GN VSS VSS sg13_lv_nmos w={wno} l={lno} as={wno*0.34e-6} ad={wno*0.34e-6} ps={2*(wno+0.34e-6)} pd={2*(wno+0.34e-6)}
XM27 OUT VCP SRCP VDD sg13_lv_pmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; cascode unit as in the replicas
XM28 OUT VCO SNKN VSS sg13_lv_nmos w=8u l=2u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; weak inversion, its own gate line VCO

* The ota carries no compensation of its own. The loop that uses it compensates at OUT,
* through LOWG or through GP.
.ends ota
