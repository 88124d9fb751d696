cuneslope fold loop of rectifier 1 at the T/TG cut
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX R R B B cut_a cut_b G4 G4 lawgen

.control
set points = ( 0.1 0.5 0.9 )
.endc
.include loop.inc
.end
