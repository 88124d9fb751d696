* Switched cascode output mirror
.subckt outmirror VDD VSS D IOUT EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VBP VBN VCP VCN

* diode side, four units
XMD1 DS D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; wide so Vsg stays near 0.54 V at 64 uA, ss_cold
XMD2 DS D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMD3 DS D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMD4 DS D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XCD1 D VCT DS DS sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; narrow so the unit keeps 0.18 V of Vsd at 16 uA
XCD2 D VCT DS DS sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches output cascode
XCD3 D VCT DS DS sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches output cascode
XCD4 D VCT DS DS sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches output cascode

* cascode gate line
* VCT follows D one follower Vgs down, and the follower runs at IOUT/16, so the shift grows with
* the diode's Vsg. A fixed VCP left the diode-side cascodes in triode at ff_hot.
XMTP TN D VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; quarter unit, IOUT/16
XMTN TN TN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTS VCT TN VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTF VDD D VCT VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; shift 0.15 to 0.24 V at ff_hot, 0.27 to 0.33 V at ss_cold
XCT D VCT cap_cmim w=20u l=20u ; 0.6 pF carries fast steps of D past the follower

* output legs, one unit each
XMO1 P1 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMO2 P2 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMO3 P3 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMO4 P4 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMO5 P5 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMO6 P6 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMO7 P7 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XMO8 P8 D VDD VDD sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; unit
XCO1 IOUT G0 P1 P1 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source keeps VDD off IOUT
XCO2 IOUT G1 P2 P2 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source
XCO3 IOUT G2 P3 P3 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source
XCO4 IOUT G2 P4 P4 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source
XCO5 IOUT G3 P5 P5 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source
XCO6 IOUT G3 P6 P6 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source
XCO7 IOUT G3 P7 P7 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source
XCO8 IOUT G3 P8 P8 sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; well on source

* cascode gate switches
XTN0 G0 EN0 VCT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XTP0 G0 ENB0 VCT VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XPU0 G0 EN0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XTN1 G1 EN1 VCT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XTP1 G1 ENB1 VCT VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XPU1 G1 EN1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XTN2 G2 EN2 VCT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XTP2 G2 ENB2 VCT VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XPU2 G2 EN2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XTN3 G3 EN3 VCT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XTP3 G3 ENB3 VCT VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum
XPU3 G3 EN3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, minimum

* decoupling
XCG D VDD cap_cmim w=82u l=82u ; 10 pF: the drawn core injects charge into S at every supply edge, and 3 pF left 9 to 10% of ripple with the core extracted
XCI IOUT VSS cap_cmim w=73u l=73u ; 8 pF filters what the gate line passes; with the load at 2 uA a 140 ns pole, the tail of a falling step

.ends outmirror
