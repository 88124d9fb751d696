* Two-way loop-gain injection at each listed cut, from CUT_a (driving side) into CUT_b

Vctrl vctrl_source 0 0.5
Rctrl vctrl_source VCTRL 1k

.control
foreach cut $cuts
  save {$cut}_a {$cut}_b i(vinj_{$cut})
end
let index = 0
foreach cut $cuts
  let index = index + 1
  set pin = $points[$&index]
  let source = $pin + ($pin - 0.4) * 0.015
  alter Vctrl dc = source
  echo loop$&index at the $cut cut, VCTRL $pin V

  * inject voltage, then current
  alter vinj_{$cut} acmag = 1
  ac dec 20 10 10g
  set voltage = $curplot
  alter vinj_{$cut} acmag = 0
  alter iinj_{$cut} acmag = 1
  ac dec 20 10 10g
  alter iinj_{$cut} acmag = 0

  let tv = -{$voltage}.{$cut}_a / {$voltage}.{$cut}_b
  let forward = -i(vinj_{$cut})
  let ti = (1 - forward) / forward
  let t = (tv * ti - 1) / (tv + ti + 2)
  let re = real(t)
  let im = imag(t)
  set wr_singlescale
  set wr_vecnames
  set name = "loop$&index"
  wrdata $name re im
end
.endc
