cuneslope ripple: 50 mVpp 10 MHz square on VDD at midscale
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

* The ripple starts at t=0 from the operating point; ten periods are measured after 1 us of ripple.
Vdd VDD 0 PULSE({vdd-0.025} {vdd+0.025} 0 200p 200p 49.8n 100n)
Vctrl vctrl_source 0 0.5015
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

* Coupling of the IOUT route to VDD, none unless a run sets c_route (--at c_route=30f).
.param c_route=0
Croute IOUT VDD {c_route}

.control
save i(Vcopy) v(VDD) v(xdut.xgen.d) v(xdut.vx) v(xdut.xgen.vpu) v(xdut.xgen.in4) @n.xdut.xgen.xsummer.xmrc.nsg13_lv_nmos[ids]
tran 50p 2u 0.9u 50p

* log the output and the nodes upstream of the output mirror
let iout = i(Vcopy)
let vsg = v(VDD) - v(xdut.xgen.d)
let vx = v(xdut.vx)
let vpu = v(VDD) - v(xdut.xgen.vpu)
let in4 = v(xdut.xgen.in4)
let imrc = @n.xdut.xgen.xsummer.xmrc.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata ripple.dat iout vsg vx vpu in4 imrc
.endc
.end
