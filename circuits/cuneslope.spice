* cuneslope top level
.include ota.spice
.include bias.spice
.include vtoi.spice
.include iref.spice
.include core.spice
.include summer.spice
.include outmirror.spice
.include cfg.spice
.include wells.spice
.include lawgen.spice

* Every amplifier loop is closed here, so that a loop bench can open one at lawgen.
.subckt cuneslope VDD VSS VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1
xgen VDD VSS VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX R R B B T1 T1 G4 G4 T6 T6 G6 G6 lawgen
.ends
