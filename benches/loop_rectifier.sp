cuneslope rectifier loops of rectifiers 4 and 6 at their G/GF cuts
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX R R B B T1 T1 rect4_a rect4_b T6 T6 rect6_a rect6_b lawgen

* injection at each cut
Vinj_rect4 rect4_b rect4_a dc 0 ac 0
Iinj_rect4 0 rect4_a dc 0 ac 0
Vinj_rect6 rect6_b rect6_a dc 0 ac 0
Iinj_rect6 0 rect6_a dc 0 ac 0

* Each rectifier is cut at a net input of minus and plus I_U/4. The removal excess of I_Q
* puts the input's zero one segment below the knee V_k, so the points are V_k - 267 mV and V_k.
.control
set cuts = ( rect4 rect4 rect6 rect6 )
set points = ( 0.2333 0.5 0.5 0.7667 )
.endc
.include loop.inc
.end
