* Regulated cascode summer
.subckt summer VDD VSS S D B BG VBP VBN VCP VCN

* booster
XMB B S VSS VSS sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; Vgs sets S near 0.3 V at 2 uA
XMP B VBP VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two VBP units, 2 uA
XCB B VSS cap_cmim w=27u l=27u ; 1.1 pF puts the crossover near half the S pole at 2 uA

* cascode
XMRC D BG S VSS sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; narrow to keep drain capacitance off the gate line, Vds 0.17 V at 64 uA, ss_cold

.ends summer
