* cuneslope bias lines
.subckt bias VDD VSS IBIAS VBN VBP VCN VCP

* input diode and VBN filter
XM1a IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; ten VBN units for 10 uA
XM1b IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1c IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1d IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1e IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1f IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1g IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1h IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1i IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1j IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1 IBIAS VBN VSS rppd w=0.5u l=40u b=0                                                  ; 20 kOhm, filters VBN with XC1
XC1 VBN VSS cap_cmim w=30u l=30u                                                          ; 1.35 pF

* VBP reference at 2 uA
* The shift device takes its gate from VBP, not VCN, because VCN is made from VBP and
* the two would hold each other off at power-up.
XM2a VBPC VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; two VBN units
XM2b VBPC VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3a VBP VBP VBPC VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; level shift, holds XM2 near the diode Vds
XM3b VBP VBP VBPC VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4a VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; two VBP units
XM4b VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2 VBP VDD cap_cmim w=40u l=40u                                                          ; 2.4 pF

* VCN stack at 1 uA
XM5 VCN VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; one VBP unit
XM6 VCN VCN VCNS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; cascode replica at VBN density
XM7 VCNS VCN VSS VSS sg13_lv_nmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; triode, 0.25 V at 1 uA
XC3 VCN VSS cap_cmim w=30u l=30u                                                          ; 1.35 pF

* VCP stack at 1 uA
XM8 VCP VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; one VBN unit
XM9 VCP VCP VCPS VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; cascode replica at VBP density
XM10 VCPS VCP VDD VDD sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; triode, 0.25 V at 1 uA
XC4 VCP VDD cap_cmim w=30u l=30u                                                          ; 1.35 pF
.ends bias
