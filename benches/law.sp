cuneslope law: DC sweep of VCTRL
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.1
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
save v(VCTRL) i(Vcopy)
dc Vctrl 0 0.915 0.005
let vctrl = v(VCTRL)
let iout = i(Vcopy)
set wr_singlescale
set wr_vecnames
wrdata law.dat vctrl iout
.endc
.end
