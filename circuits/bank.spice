* segment weight and breakpoint bank
.subckt bank VDD VSS S D1 D2 D3 D4 D5 D6 IN1 IN2 IN3 IN4 IN5 IN6 VBC VNU VPU VCN VCP

* fold gate bias
XRbc VDD FR VSS rppd w=0.5u l=246u $ 1.875 R_U, drops 0.25 V at I_U
XMbc VBC VBC FR VDD sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ four Mc at I_U, same density as Mc at I_Q
XMbq VBC VCN BQ VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMbs BQ VNU VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one VNU unit, I_U
XCbc VBC VDD cap_cmim w=10u l=10u $ holds VBC to VDD at the ripple edges

* breakpoint legs
XMb1 N1 VNU VSS VSS sg13_lv_nmos w=2.634u l=4u as=0.8956p ad=0.8956p ps=5.948u pd=5.948u $ 19 I_U/32 plus I_Q/20, width trimmed for the narrow-width shift
XMb1c IN1 VCN N1 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2 N2 VNU VSS VSS sg13_lv_nmos w=1.514u l=4u as=0.5148p ad=0.5148p ps=3.708u pd=3.708u $ 10 I_U/32 plus I_Q/20
XMb2c IN2 VCN N2 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb3 N3 VNU VSS VSS sg13_lv_nmos w=0.315u l=4u as=0.1071p ad=0.1071p ps=1.31u pd=1.31u $ 2 I_U/32 plus I_Q/20
XMb3c IN3 VCN N3 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb4 P4 VPU VDD VDD sg13_lv_pmos w=1.216u l=4u as=0.4134p ad=0.4134p ps=3.114u pd=3.114u $ 6 I_U/32 less I_Q/20
XMb4c IN4 VCP P4 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb5 P5 VPU VDD VDD sg13_lv_pmos w=3.227u l=4u as=1.097p ad=1.097p ps=7.134u pd=7.134u $ 14 I_U/32 less I_Q/20
XMb5c IN5 VCP P5 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb6 P6 VPU VDD VDD sg13_lv_pmos w=5.288u l=4u as=1.798p ad=1.798p ps=11.26u pd=11.26u $ 22 I_U/32 less I_Q/20
XMb6c IN6 VCP P6 VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* idle removal
XMr1 D1 VNU VSS VSS sg13_lv_nmos w=1.23u l=4u as=0.4182p ad=0.4182p ps=3.14u pd=3.14u $ fold sink plus 5 percent
XMr2 D2 VNU VSS VSS sg13_lv_nmos w=1.23u l=4u as=0.4182p ad=0.4182p ps=3.14u pd=3.14u $ fold sink plus 5 percent
XMr3 D3 VNU VSS VSS sg13_lv_nmos w=1.23u l=4u as=0.4182p ad=0.4182p ps=3.14u pd=3.14u $ fold sink plus 5 percent
XMr4 D4 VNU VSS VSS sg13_lv_nmos w=1.23u l=4u as=0.4182p ad=0.4182p ps=3.14u pd=3.14u $ fold sink plus 5 percent
XMr5 D5 VNU VSS VSS sg13_lv_nmos w=4.42u l=4u as=1.503p ad=1.503p ps=9.52u pd=9.52u $ four fold sinks plus 5 percent
XMr6 D6 VNU VSS VSS sg13_lv_nmos w=4.42u l=4u as=1.503p ad=1.503p ps=9.52u pd=9.52u $ four fold sinks plus 5 percent

* segment 1
XMd1 D1 D1 VSS VSS sg13_lv_nmos w=0.9177u l=2u as=0.312p ad=0.312p ps=2.515u pd=2.515u $ W_1 = 3.113 against three outputs, trimmed for the 0.1 V Vds step to S
XMo1a S D1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo1b S D1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo1c S D1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* segment 2
XMd2 D2 D2 VSS VSS sg13_lv_nmos w=0.7795u l=2u as=0.265p ad=0.265p ps=2.239u pd=2.239u $ W_2 = 2.423 against two outputs
XMo2a S D2 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2b S D2 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* segment 3
XMd3 D3 D3 VSS VSS sg13_lv_nmos w=0.6525u l=2u as=0.2218p ad=0.2218p ps=1.985u pd=1.985u $ W_3 = 4.309 against four outputs
XMo3a S D3 VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMo3b S D3 VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMo3c S D3 VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMo3d S D3 VSS VSS sg13_lv_nmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* segment 4
XMd4 D4 D4 VSS VSS sg13_lv_nmos w=0.4892u l=2u as=0.1663p ad=0.1663p ps=1.658u pd=1.658u $ W_4 = 7.662 against eight outputs
XMo4a S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4b S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4c S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4d S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4e S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4f S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4g S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4h S D4 VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* segment 5
XMd5 D5 D5 VSS VSS sg13_lv_nmos w=1.2735u l=2u as=0.433p ad=0.433p ps=3.227u pd=3.227u $ fed by a fourfold copy, W_5/4 = 3.405 against four outputs
XMo5a S D5 VSS VSS sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMo5b S D5 VSS VSS sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMo5c S D5 VSS VSS sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMo5d S D5 VSS VSS sg13_lv_nmos w=1.2u l=2u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* segment 6
XMd6 D6 D6 VSS VSS sg13_lv_nmos w=0.6213u l=2u as=0.2112p ad=0.2112p ps=1.923u pd=1.923u $ fed by a fourfold copy, W_6/4 = 6.057 against six outputs
XMo6a S D6 VSS VSS sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMo6b S D6 VSS VSS sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMo6c S D6 VSS VSS sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMo6d S D6 VSS VSS sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMo6e S D6 VSS VSS sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMo6f S D6 VSS VSS sg13_lv_nmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u

* floor
XMf S VNU VSS VSS sg13_lv_nmos w=3.04u l=4u as=1.034p ad=1.034p ps=6.76u pd=6.76u $ 0.903 I_U less the subthreshold leakage of the idle segments at tt

.ends bank
