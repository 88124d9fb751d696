cuneslope powerup: VDD ramps from 0 in 1 us at midscale
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 PWL(0 0 1u {vdd})
Vctrl vctrl_source 0 0.5015
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
save i(Vcopy)
tran 5n 15u 0 20n uic
let iout = i(Vcopy)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat iout
.endc
.end
