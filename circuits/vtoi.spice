* cuneslope voltage to current converter
.subckt vtoi VDD VSS VCTRL VREF VX FB IN1 IN2 IN3 IN4 IN5 IN6 BP0 BP1 VBP VCP VCN VPU

* input resistor and loop amplifier
* The input resistor is R_U in two halves with 1 pF at the middle. The 17 ns pole slows a fast
* VCTRL step to what the loop can follow: with R_U in one piece a 10 ns step slewed the OTA, VX
* rang by +-0.12 V for 200 ns, and the rectifier inputs crossed their dead zones with it. Each
* half is 0.14 um short of half of R_U, which takes back the resistance of the added pair of heads.
XR1a VCTRL VM VSS rppd w=0.5u l=65.41u b=0                                                  ; half of R_U
XR1b VM VX VSS rppd w=0.5u l=65.41u b=0                                                     ; half of R_U
XCm VM VSS cap_cmim w=26u l=26u                                                            ; 1 pF
XOTA VDD VSS VREF FB VX GP GN VBP VCP VCN VCX LOWG ota k=2 wpo=8u lpo=2u wno=2u lno=4u         ; output units as in the replicas

* Compensate through the lower node of the GN sink, never from VX to GP. GP follows VDD at
* the ripple edges, so a capacitor from VX to GP injects the supply into VX.
XCc VX LOWG cap_cmim w=23u l=23u                                                           ; 800 fF against the doubled first stage

* NMOS cascode line of the output pair and its replicas
* VCX sits one cascode Vgs above a resistor drop, so the output units keep their Vds clear of
* the saturation knee at every corner. The global VCN is too high for VX at ff_hot. The drop
* follows the rppd spread, so it is set between the crossings it must serve: 240 kOhm left the
* units within 26 mV of their knee at ff, 1.08 V, 85 C with bcs resistors, and 280 kOhm let the
* replica error reach 0.52% at ff, 1.32 V, 85 C with wcs resistors, where the drop is largest.
XMl1 VCX VBP VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; one VBP unit, 1 uA
XMl2 VCX VCX XS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u           ; cascode replica at output unit density
XRl XS VSS VSS rppd w=0.5u l=512u b=0                                                      ; 260 kOhm, 0.26 V at 1 uA
XCx VCX VSS cap_cmim w=26u l=26u                                                           ; 1 pF

* quarter replicas of the output pair
* A replica's mismatch against its master moves its rectifier's knee by 4 R_U times the current
* error and scales its segment's slope, so the units are large: 16 um2 PMOS and 8 um2 NMOS, at
* the W/L of the reference's units. The larger gates on GP and GN take an amplifier of twice
* the first-stage current to keep the loop's speed.
XM1 SRCP1 GP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u            ; one ota PMOS unit
XM2 IN1 VCP SRCP1 VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; one ota cascode unit
XM3 IN1 VCX SNKN1 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u         ; one ota cascode unit
XM4 SNKN1 GN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; one ota NMOS unit

XM5 SRCP2 GP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM6 IN2 VCP SRCP2 VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7 IN2 VCX SNKN2 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM8 SNKN2 GN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XM9 SRCP3 GP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM10 IN3 VCP SRCP3 VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM11 IN3 VCX SNKN3 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM12 SNKN3 GN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XM13 SRCP4 GP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM14 IN4 VCP SRCP4 VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM15 IN4 VCX SNKN4 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM16 SNKN4 GN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XM17 SRCP5 GP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM18 IN5 VCP SRCP5 VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM19 IN5 VCX SNKN5 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM20 SNKN5 GN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XM21 SRCP6 GP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM22 IN6 VCP SRCP6 VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM23 IN6 VCX SNKN6 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM24 SNKN6 GN VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* breakpoint shift legs into VX
XM25 SRCB0 VPU VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; one VPU unit, I_U/32, 4.2 mV of knee shift
XM26 VX CASB0 SRCB0 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; one cascode finger, so the unit sits at the master's Vsd
XM27a SRCB1 VPU VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; two VPU units, I_U/16
XM27b SRCB1 VPU VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM28 VX CASB1 SRCB1 VDD sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u    ; two cascode fingers

* Switch each cascode gate between VCP and VDD. The pass device is NMOS because VCP sits
* too low for a PMOS pass gate to turn on at ss_cold.
XM29 CASB0 BP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; minimum, static
XM30 VCP BP0 CASB0 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; minimum, static
XM31 CASB1 BP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM32 VCP BP1 CASB1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends vtoi
