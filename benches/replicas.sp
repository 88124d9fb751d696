cuneslope replicas: copies of the unit current against their masters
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

* whole generator at the top of the law, where every segment conducts
Vtop top_source 0 0.0955
Rtop top_source TOP 1k
Itop 0 TOPBIAS 10u
Rtopbias 0 TOPBIAS 10meg
Ctopbias 0 TOPBIAS 1p
xgen VDD 0 TOP VREF TOPBIAS TOPOUT RNG0 RNG1 BP0 BP1 TOPX TOPX TOPR TOPR TOPB TOPB TOPT1 TOPT1 TOPG4 TOPG4 TOPT6 TOPT6 TOPG6 TOPG6 lawgen
XMtopload TOPOUT TOPOUT 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.control
set nlegs = ( xmb1c xmb2c xmb3c xmb4c xmr1c xmr2c xmr3c xmr4c xmr5c xmr6c xme1c xme2c xme3c xme4c xme5c xme6c xmfc xmbq xmgn )
set nunits = ( 28 18 10 2 10 10 10 10 40 40 6 6 6 6 24 24 26 32 32 )
set plegs = ( xmb5c xmb6c xmgc xmhc xmjc )
set punits = ( 6 14 32 32 32 )
set probes = ( @n.xgen.xiref.xm4.nsg13_lv_pmos[ids] @n.xgen.xvtoi.xm26.nsg13_lv_pmos[ids] @n.xgen.xvtoi.xm28.nsg13_lv_pmos[ids] )
foreach leg $nlegs
  set probes = ( $probes @n.xgen.xcore.xbank.{$leg}.nsg13_lv_nmos[ids] )
end
foreach leg $plegs
  set probes = ( $probes @n.xgen.xcore.xbank.{$leg}.nsg13_lv_pmos[ids] )
end
foreach k 1 2 3 4 5 6
  set probes = ( $probes @n.xgen.xcore.xr{$k}.xmq.nsg13_lv_nmos[ids] )
end
set outputs = ( xmo2a xmo2b xmo3a xmo3b xmo3c xmo3d xmo4a xmo4b xmo4c xmo4d xmo4e xmo4f xmo4g xmo4h xmo5a xmo5b xmo5c xmo5d xmo6a xmo6b xmo6c xmo6d xmo6e xmo6f )
foreach leg $outputs
  set probes = ( $probes @n.xgen.xcore.xbank.{$leg}.nsg13_lv_nmos[ids] )
end
save all $probes

* vtoi replicas at both ends of the law
set worst = 0
foreach end 1 2
  if $end = 1
    set name = low
  else
    set name = high
  end
  if $end = 2
    alter Vctrl dc = 0.9075
    alter Vtop dc = 0.9075
  end
  tran 10n 4u 0 20n
  let last = length(time) - 1
  let input = i(Vctrl)[last]

  * idle segments at VCTRL 0.1 V
  * The leak sums the output legs of segments 2 to 6. The diode voltage skips segment 2, whose
  * follower starts to carry the removal excess right at 0.1 V.
  if $end = 1
    let leak = 0
    foreach leg $outputs
      let leak = leak + abs(@n.xgen.xcore.xbank.{$leg}.nsg13_lv_nmos[ids][last])
    end
    let leak = leak * 1e9
    echo idle_leak_na = $&leak
    let highest = 0
    foreach k 3 4 5 6
      let node = v(xgen.xcore.d$k)[last]
      if node > highest
        let highest = node
      end
    end
    let highest = highest * 1000
    echo idle_d_mv = $&highest
  end

  foreach k 1 2 3 4 5 6
    let error = 100 * (4 * i(Vin$k)[last] / input - 1)
    echo replica_pct_$name$k = $&error
    if abs(error) > $worst
      let magnitude = abs(error)
      set worst = "$&magnitude"
    end
  end
end
echo replica_err_pct = $worst

* every copy of I_U in the generator against its unit count
* The unit is I_U/32 as the R_U of vtoi measures it, so that a master error counts too.
set worst = 0
let unit = -i(Vtop)[last] * v(TOPR)[last] / (3 * (v(TOP)[last] - v(TOPX)[last])) / 32
let index = 0
foreach leg $nlegs
  let index = index + 1
  set count = $nunits[$&index]
  let error = 100 * (abs(@n.xgen.xcore.xbank.{$leg}.nsg13_lv_nmos[ids][last]) / ($count * unit) - 1)
  echo leg_pct_$leg = $&error
  if abs(error) > $worst
    let magnitude = abs(error)
    set worst = "$&magnitude"
  end
end
let index = 0
foreach leg $plegs
  let index = index + 1
  set count = $punits[$&index]
  let error = 100 * (abs(@n.xgen.xcore.xbank.{$leg}.nsg13_lv_pmos[ids][last]) / ($count * unit) - 1)
  echo leg_pct_$leg = $&error
  if abs(error) > $worst
    let magnitude = abs(error)
    set worst = "$&magnitude"
  end
end
foreach k 1 2 3 4 5 6
  let error = 100 * (abs(@n.xgen.xcore.xr{$k}.xmq.nsg13_lv_nmos[ids][last]) / (8 * unit) - 1)
  echo leg_pct_sink$k = $&error
  if abs(error) > $worst
    let magnitude = abs(error)
    set worst = "$&magnitude"
  end
end
let error = 100 * (abs(@n.xgen.xiref.xm4.nsg13_lv_pmos[ids][last]) / (32 * unit) - 1)
echo leg_pct_master = $&error
if abs(error) > $worst
  let magnitude = abs(error)
  set worst = "$&magnitude"
end

* breakpoint shift legs, switched on
alterparam bp0 = 1
alterparam bp1 = 1
reset
save all $probes
tran 10n 4u 0 20n
let last = length(time) - 1
let unit = -i(Vtop)[last] * v(TOPR)[last] / (3 * (v(TOP)[last] - v(TOPX)[last])) / 32
let error = 100 * (abs(@n.xgen.xvtoi.xm26.nsg13_lv_pmos[ids][last]) / unit - 1)
echo leg_pct_shift1 = $&error
if abs(error) > $worst
  let magnitude = abs(error)
  set worst = "$&magnitude"
end
let error = 100 * (abs(@n.xgen.xvtoi.xm28.nsg13_lv_pmos[ids][last]) / (2 * unit) - 1)
echo leg_pct_shift2 = $&error
if abs(error) > $worst
  let magnitude = abs(error)
  set worst = "$&magnitude"
end
echo leg_err_pct = $worst
.endc
.end
