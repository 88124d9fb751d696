cuneslope replicas: vtoi and iref copies against their masters
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.0955
Rctrl vctrl_source VCTRL 1k
xbias VDD 0 IBIAS VBN VBP VCN VCP bias
xiref VDD 0 VREF R R VPU VNU VBP VCP VCN iref
xvtoi VDD 0 VCTRL VREF VX VX IN1 IN2 IN3 IN4 IN5 IN6 BP0 BP1 VBP VCP VCN VPU vtoi

* rectifier inputs held at their midpoint
Vin1 IN1 0 0.5
Vin2 IN2 0 0.5
Vin3 IN3 0 0.5
Vin4 IN4 0 0.5
Vin5 IN5 0 0.5
Vin6 IN6 0 0.5

* reference devices of the unit current lines
XMpu pu_drain VPU VDD VDD sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpuc pu_out VCP pu_drain VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vpu pu_out 0 0.5
XMnu nu_drain VNU 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMnuc nu_out VCN nu_drain 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vnu nu_out 0 0.5

.control
set worst = 0
foreach end 1 2
  if $end = 1
    set name = low
  else
    set name = high
  end
  if $end = 2
    alter Vctrl dc = 0.9075
  end
  tran 10n 4u 0 20n
  let last = length(time) - 1
  let input = i(Vctrl)[last]
  foreach k 1 2 3 4 5 6
    let error = 100 * (4 * i(Vin$k)[last] / input - 1)
    echo replica_pct_$name$k = $&error
    if abs(error) > $worst
      let magnitude = abs(error)
      set worst = "$&magnitude"
    end
  end
  let unit = -input * v(R)[last] / (3 * (v(VCTRL)[last] - v(VX)[last]))
  let error = 100 * (i(Vpu)[last] / unit - 1)
  echo unit_p_pct_$name = $&error
  let error = 100 * (-i(Vnu)[last] / unit - 1)
  echo unit_n_pct_$name = $&error
end
echo replica_err_pct = $worst
.endc
.end
