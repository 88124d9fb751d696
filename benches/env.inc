* Bench environment

* reference and bias current
Vref vref_source 0 0.4
Rref vref_source VREF 1k
Ibias 0 IBIAS 10u
Rbias 0 IBIAS 10meg
Cbias 0 IBIAS 1p

* static pins
.param rng0=0 rng1=0 bp0=0 bp1=0
Vrng0 rng0_source 0 {rng0*vdd}
Rrng0 rng0_source RNG0 1k
Vrng1 rng1_source 0 {rng1*vdd}
Rrng1 rng1_source RNG1 1k
Vbp0 bp0_source 0 {bp0*vdd}
Rbp0 bp0_source BP0 1k
Vbp1 bp1_source 0 {bp1*vdd}
Rbp1 bp1_source BP1 1k

* VGA bias load and the copy that reads IOUT
XMload IOUT IOUT 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
Ecopy copy_drain 0 IOUT 0 1
Vcopy copy_drain copy_sense 0
XMcopy copy_sense IOUT 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
