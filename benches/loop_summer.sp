cuneslope summer loop at the B/BG cut
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX R R summer_a summer_b T1 T1 G4 G4 T6 T6 G6 G6 lawgen

* injection at the cut
Vinj_summer summer_b summer_a dc 0 ac 0
Iinj_summer 0 summer_a dc 0 ac 0

.control
set cuts = ( summer summer summer summer )
set points = ( 0.1 0.4 0.5 0.9 )
.endc
.include loop.inc
.end
