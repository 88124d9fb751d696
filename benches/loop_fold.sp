cuneslope fold loops of rectifiers 1 and 6 at their T/TG cuts
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX R R B B fold1_a fold1_b G4 G4 fold6_a fold6_b G6 G6 lawgen

* injection at each cut
Vinj_fold1 fold1_b fold1_a dc 0 ac 0
Iinj_fold1 0 fold1_a dc 0 ac 0
Vinj_fold6 fold6_b fold6_a dc 0 ac 0
Iinj_fold6 0 fold6_a dc 0 ac 0

.control
set cuts = ( fold1 fold1 fold1 fold6 fold6 fold6 )
set points = ( 0.1 0.5 0.9 0.1 0.5 0.9 )
.endc
.include loop.inc
.end
