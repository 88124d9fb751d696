cuneslope op: rectifier and fold operating points at both ends of the law
.include ../circuits/cuneslope.spice
.include env.inc
.param vdd=1.2

Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.0955
Rctrl vctrl_source VCTRL 1k
xgen VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 VX VX R R B B T1 T1 G4 G4 T6 T6 G6 G6 lawgen

.control
* device currents of each fold and its turn-down copy
set probes = ( all )
foreach k 1 2 3 4 5 6
  set probes = ( $probes @n.xgen.xcore.xr{$k}.xmt.nsg13_lv_pmos[ids] @n.xgen.xcore.xr{$k}.xmk.nsg13_lv_pmos[ids] )
  set probes = ( $probes @n.xgen.xcore.xr{$k}.xmsp.nsg13_lv_pmos[vds] @n.xgen.xcore.xr{$k}.xmsp.nsg13_lv_pmos[vdss] )
end

* output mirror: diode and output units and their cascodes
set mirror = ( xmd1 xmd2 xmd3 xmd4 xcd1 xcd2 xcd3 xcd4 xmo1 xmo2 xmo3 xmo4 xmo5 xmo6 xmo7 xmo8 xco1 xco2 xco3 xco4 xco5 xco6 xco7 xco8 )
foreach dev $mirror
  set probes = ( $probes @n.xgen.xout.{$dev}.nsg13_lv_pmos[vds] @n.xgen.xout.{$dev}.nsg13_lv_pmos[vdss] @n.xgen.xout.{$dev}.nsg13_lv_pmos[ids] )
end
save $probes

* Margins are |Vds| - |Vdsat| in mV, the worst over the devices: the starved inverter source
* XMsp of every rectifier, and every conducting unit and cascode of the output mirror.
set starve_worst = 1000
set mirror_worst = 1000

set copy_worst = 0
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
  foreach k 1 2 3 4 5 6
    let node = v(xgen.in$k)[length(time) - 1]
    echo in_$name$k = $&node

    * The gates of rectifiers 4 and 6 and the folds of 1 and 6 are cut ports at this level.
    set gate = xgen.xcore.g$k
    set fold = xgen.xcore.t$k
    if $k = 4
      set gate = g4
    end
    if $k = 6
      set gate = g6
      set fold = t6
    end
    if $k = 1
      set fold = t1
    end
    let node = v($gate)[length(time) - 1]
    echo g_$name$k = $&node
    let node = v(VDD)[length(time) - 1] - v(xgen.xcore.xr{$k}.f)[length(time) - 1]
    echo vsd_mt_$name$k = $&node
    let node = v(xgen.xcore.xr{$k}.f)[length(time) - 1] - v($fold)[length(time) - 1]
    echo vsd_mc_$name$k = $&node
    let node = v(VDD)[length(time) - 1] - v(xgen.c$k)[length(time) - 1]
    echo vsd_copy_$name$k = $&node

    * Rectifiers 5 and 6 carry four copies of Mt.
    let mt = @n.xgen.xcore.xr{$k}.xmt.nsg13_lv_pmos[ids][length(time) - 1]
    let copy = @n.xgen.xcore.xr{$k}.xmk.nsg13_lv_pmos[ids][length(time) - 1]
    let copies = 1
    if $k > 4
      let copies = 4
    end
    let error = 100 * (copy / (copies * mt) - 1)
    echo copy_err_pct_$name$k = $&error
    let error = abs(error)
    if error > $copy_worst
      set copy_worst = $&error
    end
    let node = v(VDD)[length(time) - 1] - v(xgen.xcore.xr{$k}.a)[length(time) - 1]
    echo vsd_starve_p_$name$k = $&node
    let node = v(xgen.xcore.xr{$k}.b)[length(time) - 1]
    echo vds_starve_n_$name$k = $&node
    let margin = 1000 * (abs(@n.xgen.xcore.xr{$k}.xmsp.nsg13_lv_pmos[vds][length(time) - 1]) - abs(@n.xgen.xcore.xr{$k}.xmsp.nsg13_lv_pmos[vdss][length(time) - 1]))
    echo margin_starve_mv_$name$k = $&margin
    if margin < $starve_worst
      set starve_worst = $&margin
    end
  end

  * output mirror units and cascodes that carry current
  foreach dev $mirror
    let current = abs(@n.xgen.xout.{$dev}.nsg13_lv_pmos[ids][length(time) - 1])
    if current > 1e-7
      let margin = 1000 * (abs(@n.xgen.xout.{$dev}.nsg13_lv_pmos[vds][length(time) - 1]) - abs(@n.xgen.xout.{$dev}.nsg13_lv_pmos[vdss][length(time) - 1]))
      echo margin_mirror_mv_{$name}_$dev = $&margin
      if margin < $mirror_worst
        set mirror_worst = $&margin
      end
    end
  end
  let node = 1000 * abs(@n.xgen.xout.xmd1.nsg13_lv_pmos[vds][length(time) - 1])
  echo vsd_diode_unit_mv_$name = $&node
  let node = 1000 * abs(@n.xgen.xout.xmo1.nsg13_lv_pmos[vds][length(time) - 1])
  echo vsd_output_unit_mv_$name = $&node
end
echo copy_err_pct = $copy_worst
echo margin_starve_mv = $starve_worst
echo margin_mirror_mv = $mirror_worst
.endc
.end
