cuneslope ramp: VCTRL 0.1 to 0.9 to 0.1 V over 40 us
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 PWL(0 0.09 2u 0.09 22u 0.915 42u 0.09)
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
save v(VCTRL) i(Vcopy)
tran 10n 42u 2u 40n
let vctrl = v(VCTRL)
let iout = i(Vcopy)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vctrl iout
.endc
.end
