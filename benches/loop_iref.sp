cuneslope iref loop at the R/FB cut
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX iref_a iref_b B B T1 T1 G4 G4 T6 T6 G6 G6 lawgen

* injection at the cut
Vinj_iref iref_b iref_a dc 0 ac 0
Iinj_iref 0 iref_a dc 0 ac 0

.control
set cuts = ( iref iref iref )
set points = ( 0.1 0.5 0.9 )
.endc
.include loop.inc
.end
