* Gain-law generator
.subckt lawgen VDD VSS VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX FB R RFB B BG T1 TG1 G4 GF4 T6 TG6 G6 GF6

* bias and unit current
xbias VDD VSS IBIAS VBN VBP VCN VCP bias
xiref VDD VSS VREF R RFB VPU VNU VBP VCP VCN iref

* control voltage to current
xvtoi VDD VSS VCTRL VREF VX FB IN1 IN2 IN3 IN4 IN5 IN6 BP0 BP1 VBP VCP VCN VPU vtoi

* rectifiers and weights
xcore VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 S VBP VBN VCP VCN VPU VNU T1 TG1 G4 GF4 T6 TG6 G6 GF6 C1 C2 C3 C4 C5 C6 core

* first guess of the copy drains and the rectifier inputs
* Each copy drain C_k feeds three quarters of its rectifier's idle I_Q into a sink of the bank and
* is fed by its turn-down copy alone. At ff, 1.32 V and -20 C ngspice's gmin and source stepping
* lost every operating point with those sinks in place, and at ss, 1.32 V and -20 C that of the
* iref loop bench, while the transient start-up of the same circuit settled. The solver therefore
* starts the copy drains near their working point, about 0.25 V below VDD, and the rectifier
* inputs near the inverters' trip point (0.31 to 0.47 V over the corners). A nodeset is only the
* first guess of an operating point and moves no solution.
.nodeset v(C1)=0.95 v(C2)=0.95 v(C3)=0.95 v(C4)=0.95 v(C5)=0.95 v(C6)=0.95
.nodeset v(IN1)=0.42 v(IN2)=0.42 v(IN3)=0.42 v(IN4)=0.42 v(IN5)=0.42 v(IN6)=0.42

* n-well junctions of the core
* Magic's extraction of the kit gives no well junction, so the wells on signal nets are added here.
xwells VSS IN1 IN2 IN3 IN4 IN5 IN6 C1 C2 C3 C4 C5 C6 wells

* summing node and output
xsummer VDD VSS S D B BG VBP VBN VCP VCN summer
xout VDD VSS D IOUT EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VBP VBN VCP VCN outmirror
xcfg VDD VSS RNG0 RNG1 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 cfg

* estimated wire loads between blocks
* Routes across the block are estimated at 0.1 fF/um: 20 fF for the long ones, 5 fF for local ones.
Cw_vx VX VSS 5f
Cw_in1 IN1 VSS 20f
Cw_in2 IN2 VSS 20f
Cw_in3 IN3 VSS 20f
Cw_in4 IN4 VSS 20f
Cw_in5 IN5 VSS 20f
Cw_in6 IN6 VSS 20f
Cw_s S VSS 20f
Cw_d D VSS 10f
Cw_iout IOUT VSS 20f
Cw_vpu VPU VDD 30f
Cw_vnu VNU VSS 30f
Cw_vbp VBP VDD 30f
Cw_vbn VBN VSS 30f
Cw_vcp VCP VSS 30f
Cw_vcn VCN VSS 30f
.ends
