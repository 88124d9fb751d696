cuneslope codes: IOUT ratio of each range code and knee shift of each breakpoint code
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.5
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
save i(Vcopy)

* range codes at both ends of the law
* Values are carried between analyses in variables, because each analysis starts a new plot.
foreach end 1 2
  if $end = 1
    set name = low
  else
    set name = high
  end
  foreach code 00 01 10 11
    alterparam rng0 = 0
    alterparam rng1 = 0
    if $code = 01
      alterparam rng0 = 1
    end
    if $code = 10
      alterparam rng1 = 1
    end
    if $code = 11
      alterparam rng0 = 1
      alterparam rng1 = 1
    end
    reset
    if $end = 1
      alter Vctrl dc = 0.0955
    else
      alter Vctrl dc = 0.9075
    end
    op
    let current = i(Vcopy)
    if $code = 00
      set unity = "$&current"
    end
    let ratio = current / $unity
    echo ratio_$name$code = $&ratio
  end
end

* knee shift of each breakpoint code at the midscale crossing
alterparam rng0 = 0
alterparam rng1 = 0
reset
alter Vctrl dc = 0.5015
op
let current = i(Vcopy)
set level = "$&current"

* Start the sweep from its own operating point, as the coded sweeps below do. Swept on from
* the midscale point, it found a second solution at ss, 1.08 V, -20 C with bcs passives,
* 9% off in IOUT, which a transient from it leaves.
reset
dc Vctrl 0.44 0.52 0.0005
meas dc base when i(Vcopy)=$level
set baseline = "$&base"
foreach code 1 2 3
  alterparam bp0 = 0
  alterparam bp1 = 0
  if $code = 1
    alterparam bp0 = 1
  end
  if $code = 2
    alterparam bp1 = 1
  end
  if $code = 3
    alterparam bp0 = 1
    alterparam bp1 = 1
  end
  reset
  dc Vctrl 0.44 0.52 0.0005
  meas dc crossing when i(Vcopy)=$level
  let shift = ($baseline - crossing) * 1000
  echo shift_mv_bp$code = $&shift
end
.endc
.end
