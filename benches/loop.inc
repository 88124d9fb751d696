* Two-way loop-gain injection from cut_a (driving side) into cut_b

Vinj cut_b cut_a dc 0 ac 0
Iinj 0 cut_a dc 0 ac 0
Vctrl vctrl_source 0 0.5
Rctrl vctrl_source VCTRL 1k

.control
save cut_a cut_b i(Vinj)
let index = 0
foreach pin $points
  let index = index + 1
  let source = $pin + ($pin - 0.4) * 0.015
  alter Vctrl dc = source
  echo loop$&index at VCTRL $pin V

  * inject voltage, then current
  alter Vinj acmag = 1
  alter Iinj acmag = 0
  ac dec 20 10 10g
  set voltage = $curplot
  alter Vinj acmag = 0
  alter Iinj acmag = 1
  ac dec 20 10 10g

  let tv = -{$voltage}.cut_a / {$voltage}.cut_b
  let forward = -i(Vinj)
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
