* class AB current rectifier with fold
.subckt rectifier VDD VSS IN G GF T TG O VBC VNU VCN VBP VBN copies=1

* starved inverter
XMsp A VBP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ four VBP units, 4 uA sets the slew of G and the idle current
XMip G IN A VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, acts as a cascode on the pull-up
XMin G IN B VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, its Vgs at 4 uA puts IN near 0.56 V
XMsn B VBN VSS VSS sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ five VBN units, stronger than the pull-up so Min sets the trip

* followers
XMn F GF IN VSS sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ weak inversion, Vgs at 3.1 uA under 0.38 V at ss_cold with IN as source
XMp VSS GF IN IN sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ weak inversion, Vsg at 2.5 uA under 0.40 V at ss_cold, short to keep the gate area small

* fold
XMt F TG VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ moderate inversion, saturated at its 0.25 V Vsd up to 7 I_Q
XMc T VBC F VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ weak inversion, quarter of the VBC replica
XMq T VCN Q VSS sg13_lv_nmos w=2.4u l=2u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ one cascode finger a unit, its gate on the VNC line of the bank
XMs1 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ I_Q = I_U/4, eight VNU units
XMs2 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs4 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs5 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs6 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs7 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs8 Q VNU VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* turn-down copy
XMk C TG VDD VDD sg13_lv_pmos w={copies*4u} l=2u ng={copies} as={copies*1.36p} ad={copies*1.36p} ps={copies*8.68u} pd={copies*8.68u} $ copies of Mt
XMkc O VBC C VDD sg13_lv_pmos w={copies*8u} l=1u ng={copies*2} as={copies*2.72p} ad={copies*1.52p} ps={copies*17.36u} pd={copies*8.76u} $ copies of Mc, so C equals F at idle and moves little in weak inversion

.ends rectifier
