cuneslope rectifier loop of rectifier 4 at the G/GF cut
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX R R B B T1 T1 cut_a cut_b lawgen

.control
set points = ( 0.3666 0.6334 )
.endc
.include loop.inc
.end
