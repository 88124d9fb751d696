cuneslope vtoi loop at the VX/FB cut
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 vtoi_a vtoi_b R R B B T1 T1 G4 G4 T6 T6 G6 G6 lawgen

* injection at the cut
Vinj_vtoi vtoi_b vtoi_a dc 0 ac 0
Iinj_vtoi 0 vtoi_a dc 0 ac 0

.control
set cuts = ( vtoi vtoi vtoi vtoi )
set points = ( 0.1 0.4 0.5 0.9 )
.endc
.include loop.inc
.end
