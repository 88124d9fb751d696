* cuneslope unit current reference
.subckt iref VDD VSS VREF R FB VPU VNU VBP VCP VCN

* three R_U units
XR1 R MID1 VSS rppd w=0.5u l=131.1u b=0                                                    ; R_U, as in vtoi
XR2 MID1 MID2 VSS rppd w=0.5u l=131.1u b=0
XR3 MID2 VSS VSS rppd w=0.5u l=131.1u b=0

* loop amplifier
XOTA VDD VSS FB VREF VPU GP GN VBP VCP VCN VCN LOWG ota

* master into R
XM1 SRCM VPU VDD VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u          ; VPU reference device
XM2 R VCP SRCM VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; VCP density at 2 uA

* VNU diode
XM3 SRCC VPU VDD VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u          ; copy of XM1
XM4 VNU VCP SRCC VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; copy of XM2
XM5 VNU VCN SNKU VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; VCN density at 2 uA
XM6 SNKU VNU VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; VNU reference device

* loop compensation
* The Miller capacitor goes to GP only. GP and VPU both follow VDD at the ripple edges,
* while a capacitor to GN would tie VPU to VSS.
XC2 VPU MILLP cap_cmim w=26u l=26u                                                         ; 1 pF, slows the ota below the R pole
XR4 MILLP GP VSS rppd w=0.5u l=39u b=0                                                     ; 20 kOhm
XR6 R ZERO VSS rppd w=0.5u l=197u b=0                                                      ; 100 kOhm sets the loop zero with XC4
XC4 ZERO VSS cap_cmim w=58u l=58u                                                          ; 5 pF

* gate line decoupling
XC1 VNU VSS cap_cmim w=36u l=36u                                                           ; 2 pF
XC5 VPU VDD cap_cmim w=26u l=26u                                                           ; 1 pF holds the VPU Vsg through supply edges
.ends iref
