* class AB current rectifier with fold
.subckt rectifier VDD VSS IN G GF T TG O C VBC VNU VCN VBP VBN copies=1

* starved inverter
* XMsp must stay saturated at 1.08 V. In triode it lets the trip point of IN follow VDD by
* half the supply step, and the ripple reaches every rectifier input.
XMsp A VBP VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three VBP units, 3 uA sets the slew of G and the idle current; with four, XMsp fell into triode at ss_cold
XMip G IN A VDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide and short, leaves XMsp 0.157 V of Vsd at ss_cold
XMin G IN B VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ its Vgs at 3 uA puts IN near 0.40 V at ss_cold and 0.31 V at ff_hot; at 4 um G had no room left to drive Mp and the rectifier loop lost its gain at ss_cold
XMsn B VBN VSS VSS sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ five VBN units, stronger than the pull-up so Min sets the trip

* followers
XMn F GF IN VSS sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ weak inversion, Vgs at 3.1 uA under 0.38 V at ss_cold with IN as source
XMp VSS GF IN IN sg13_lv_pmos w=32u l=0.25u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ weak inversion, Vsg at 2.5 uA 0.41 V at ss_cold, 8 um2 of gate because its gate-to-well charge sets the rising lag at each knee

* fold
XMt F TG VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ moderate inversion, saturated at its 0.25 V Vsd up to about 8 I_Q, the peak with the removal excess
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
* The copy cascode carries Mt's current, up to nine times Mc's, from one fixed gate, so C can
* equal F at one current only. Four times Mc's W/L and no body effect put the copy's Vsd
* 0.1 V above Mt's at idle and on it at the top. The well on C also keeps the drain junction,
* and so VDD, off the bank diode at O.
XMk C TG VDD VDD sg13_lv_pmos w={copies*4u} l=2u ng={copies} as={copies*1.36p} ad={copies*1.36p} ps={copies*8.68u} pd={copies*8.68u} $ copies of Mt
XMkc O VBC C C sg13_lv_pmos w={copies*16u} l=0.5u ng={copies*2} as={copies*5.44p} ad={copies*3.04p} ps={copies*33.36u} pd={copies*16.76u} $ four times Mc's W/L, in its own well on C

.ends rectifier
