cuneslope iref loop at the R/FB cut
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX cut_a cut_b B B T1 T1 G4 G4 lawgen

.control
set points = ( 0.1 0.5 0.9 )
.endc
.include loop.inc
.end
