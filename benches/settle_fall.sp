cuneslope settle_fall: VCTRL step 0.9 to 0.1 V
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 PULSE(0.9075 0.0955 0.5u 10n 10n 10 20)
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
save i(Vcopy) v(xdut.xgen.xcore.D1) v(xdut.xgen.xcore.D2) v(xdut.xgen.xcore.D3) v(xdut.xgen.xcore.D4) v(xdut.xgen.xcore.D5) v(xdut.xgen.xcore.D6)
tran 1n 3.5u 0 2n
let iout = i(Vcopy)
let seg1 = v(xdut.xgen.xcore.D1)
let seg2 = v(xdut.xgen.xcore.D2)
let seg3 = v(xdut.xgen.xcore.D3)
let seg4 = v(xdut.xgen.xcore.D4)
let seg5 = v(xdut.xgen.xcore.D5)
let seg6 = v(xdut.xgen.xcore.D6)
set wr_singlescale
set wr_vecnames
wrdata settle.dat iout seg1 seg2 seg3 seg4 seg5 seg6
.endc
.end
