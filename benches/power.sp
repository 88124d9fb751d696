cuneslope power: supply current less IOUT at midscale
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.5015
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
save i(Vdd) i(Vcopy)
tran 10n 6u 0 20n
meas tran supply avg i(Vdd) from=5u to=6u
meas tran load avg i(Vcopy) from=5u to=6u
let idd_ua = (-supply - load) * 1e6
let iout_ua = load * 1e6
print idd_ua iout_ua
.endc
.end
