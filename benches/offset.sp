cuneslope offset: VX against VREF at both ends and midscale
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.5
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
set worst = 0
set names = ( low mid high )
set index = 0

* step VCTRL to 0.1, 0.5 and 0.9 V at the pin, after the drop on the source resistor
foreach source 0.0955 0.5015 0.9075
  let index = $index + 1
  set index = "$&index"
  set name = $names[$index]
  dc Vctrl $source $source 0.01
  let error = 1e3 * (v(xdut.vx) - v(VREF))
  let pin = v(VCTRL)
  echo vctrl_$name = $&pin
  echo vx_err_mv_$name = $&error
  let magnitude = abs(error)
  if magnitude > $worst
    set worst = "$&magnitude"
  end
end
echo vx_err_mv = $worst
.endc
.end
