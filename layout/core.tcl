# core layout

# Placement rules

# Every device of the rectifier and the bank, found by name, goes to one row or array. Sizes,
# counts and nets come from the netlist.
set placement {
    rectifier {Ms}                                         nunit
    rectifier {Mq}                                         ncascode
    rectifier {Msp Mip Mc}                                 supply
    rectifier {Mt Mk}                                      fold
    rectifier {Mkc}                                        copy
    rectifier {Mp}                                         follower
    rectifier {Min Msn Mn}                                 sink
    bank      {Mgu Mhu Mju Mbs Mb[1-4] Mr[0-9] Me[0-9] Mf} nunit
    bank      {Mgn Mbq}                                    ncascode
    bank      {Mr[0-9]c Me[0-9]c Mfc}                      outlegs
    bank      {Mb[1-4]c}                                   inlegs
    bank      {Mgp Mhp Mjp Mb[5-9]}                        punit
    bank      {Mgc Mhc Mjc}                                pcascode
    bank      {Md[0-9] Mo[0-9]}                            mirror
    bank      {Mbc}                                        pmisc
    bank      {Mb[5-9]c}                                   pinlegs
    bank      {Rbc Cbc Cgn}                                passive
}

# Arrays in common centroid: unit row, cascode row beside it, columns of units, and the
# order in which their devices are dealt, so that matched pairs sit next to each other.
set arrays {
    nunit  ncascode 26 {Mgu Mhu Mju Mbs Mb* Mf xr1_Ms Mr1 Me1 xr2_Ms Mr2 Me2 xr3_Ms Mr3 Me3 xr4_Ms Mr4 Me4 xr5_Ms Mr5 Me5 xr6_Ms Mr6 Me6}
    punit  pcascode 20 {Mgp Mhp Mjp Mb*}
    mirror -        11 {Md1 Mo1 Md2 Mo2 Md3 Mo3 Md4 Mo4 Md5 Mo5 Md6 Mo6}
}

# XRbc is drawn in this many rppd segments in series.
set resistor_segments 12

# Rows from bottom to top: name, well net, tap net, kind. A rectifier row holds one segment
# for each rectifier column, an array row is split into lines of the array, a plain row wider
# than the arrays is split into lines of their width, and a row of kind ties holds only a
# substrate tie strip across the rectifier columns.
# The weight mirror lies just under the rectifiers, so that the diode nets run only a few rows.
# The cascodes whose drains are signal nets sit in plain rows between the two, and only their
# sources spread over the unit arrays below.
set rows {
    passive  -   -   plain
    punit    VDD VDD array
    pmisc    VDD VDD plain
    nunit    -   VSS array
    mirror   -   VSS array
    outlegs  -   VSS plain
    inlegs   -   VSS plain
    pinlegs  VDD VDD plain
    sink     -   VSS rectifier
    follower IN  IN  rectifier
    ties1    -   VSS ties
    copy     C   C   rectifier
    ties2    -   VSS ties
    supply   VDD VDD centroid
    fold     VDD VDD centroid
    ties3    -   VSS ties
}

# Rectifier columns from left to right; the left half is the mirror image of the right.
set columns {xr5 mirrored xr3 mirrored xr1 mirrored xr2 plain xr4 plain xr6 plain}

# Rules of the drawing (um)
set tap_height 1.0
set tap_margin 1.0
set tap_to_device 0.5
set device_gap 0.6
set column_gap 3.0
set row_margin 0.6
set track_pitch 0.5
set trunk_pitch 0.6
# The VDD trunk keeps this far from the signal trunks, to keep the supply's ripple off them.
set supply_trunk_space 2.4
set pin_spacing 0.5
set wire 0.2
set via 0.2
set strap_width 2.0
set strap_space 1.7
set stack_pitch 6.0
set stack_length 2.6
set mesh_width 4.0

# Netlist reader

# A value such as 2u, 0.5u or {copies*4u}, in um, with the instance's parameters substituted
proc value {text scope} {
    set text [string map {\{ "" \} ""} $text]
    dict for {name number} $scope {
        regsub -all "\\m$name\\M" $text $number text
    }
    regsub -all {([0-9.]+)u\M} $text {\1} text
    return [expr "double($text)"]
}

# Subcircuits of one hand-written file: ports, parameters and instance lines
proc read_subckts {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set result [dict create]
    set current ""
    foreach line [split $text \n] {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            set parameters [dict create]
            foreach word [lrange $words 2 end] {
                if {[regexp {^(\w+)=(.*)$} $word -> key number]} {
                    dict set parameters $key $number
                } else {
                    lappend ports $word
                }
            }
            dict set result $current [dict create ports $ports parameters $parameters lines {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {[string index $first 0] eq "x" && $current ne ""} {
            set split [llength $words]
            for {set index 1} {$index < [llength $words]} {incr index} {
                if {[string first = [lindex $words $index]] >= 0} {
                    set split $index
                    break
                }
            }
            set parameters [dict create]
            foreach word [lrange $words $split end] {
                regexp {^(\w+)=(.*)$} $word -> key number
                dict set parameters [string tolower $key] $number
            }
            set line [list [lindex $words 0] [lrange $words 1 [expr {$split - 2}]] \
                          [lindex $words [expr {$split - 1}]] $parameters]
            dict with result $current {lappend lines $line}
        }
    }
    return $result
}

proc common_prefix {names} {
    set prefix [lindex $names 0]
    foreach name $names {
        while {[string first $prefix $name] != 0} {
            set prefix [string range $prefix 0 end-1]
        }
    }
    return $prefix
}

# Devices of a subcircuit: consecutive instances of one model, size and nets make one
# device, named by their common prefix (XMb1_1 to XMb1_27 make Mb1).
proc subckt_devices {subckt scope} {
    set kinds {sg13_lv_nmos nmos sg13_lv_pmos pmos rppd rppd cap_cmim cmim}
    set devices {}
    set run {}
    set key ""
    foreach line [concat [dict get $subckt lines] [list {}]] {
        if {[llength $line]} {
            lassign $line name nets model parameters
            if {![dict exists $kinds $model]} {
                error "core: $name: no drawing for model $model"
            }
            set w [value [dict get $parameters w] $scope]
            set l [value [dict get $parameters l] $scope]
            set ng [expr {[dict exists $parameters ng] ? int([value [dict get $parameters ng] $scope]) : 1}]
            set next [list $model $nets $w $l $ng]
        } else {
            set next ""
        }
        if {$next ne $key && [llength $run]} {
            lassign $key model nets w l ng
            set names {}
            foreach item $run {lappend names [lindex $item 0]}
            set device [string trimright [string range [common_prefix $names] 1 end] _]
            if {[llength $run] == 1} {set device [string range [lindex $names 0] 1 end]}
            lappend devices [dict create name $device kind [dict get $kinds $model] \
                w [expr {$w / $ng}] l $l count [expr {[llength $run] * $ng}] nets $nets]
            set run {}
        }
        set key $next
        if {[llength $line]} {lappend run $line}
    }
    return $devices
}

proc place_of {block device} {
    foreach {rule_block names place} $::placement {
        if {$rule_block ne $block} continue
        foreach pattern $names {
            if {[string match $pattern $device]} {return $place}
        }
    }
    error "core: $block device $device has no place in the layout; add it to the placement rules"
}

set circuits [file normalize [file join [file dirname [info script]] .. circuits]]
set netlist [dict merge [read_subckts $circuits/rectifier.spice] [read_subckts $circuits/bank.spice] \
                        [read_subckts $circuits/core.spice]]
set core_ports [dict get $netlist core ports]

# Every device of the core with its nets resolved: block, instance, name, kind, w, l, count,
# nets (drain gate source body, or the ends of a passive device)
set devices {}
foreach line [dict get $netlist core lines] {
    lassign $line inst nets model parameters
    if {$model ni {rectifier bank}} {error "core: $inst: no drawing for subcircuit $model"}
    set subckt [dict get $netlist $model]
    set scope [dict merge [dict get $subckt parameters] $parameters]
    dict for {key number} $scope {dict set scope $key [value $number {}]}
    set ports [dict get $subckt ports]
    foreach device [subckt_devices $subckt $scope] {
        set resolved {}
        foreach net [dict get $device nets] {
            set index [lsearch -exact $ports $net]
            if {$index >= 0} {
                lappend resolved [lindex $nets $index]
            } elseif {$model eq "rectifier"} {
                lappend resolved ${inst}_$net
            } else {
                lappend resolved $net
            }
        }
        set name [dict get $device name]
        set place [place_of $model $name]
        if {$model eq "rectifier" && $place in {nunit ncascode}} {set name ${inst}_$name}
        lappend devices [dict merge $device [dict create block $model inst $inst name $name \
            place $place nets $resolved]]
    }
}
puts "core: [llength $devices] devices read from circuits/rectifier.spice, bank.spice and core.spice"

# Helpers

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Instances and tap pins sit on a 10 nm grid, so that the edges of vias centred on their pins
# fall on the 5 nm grid.
proc snap {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc rect {x1 y1 x2 y2 layer} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {x y size layer} {
    set half [expr {$size / 2.0}]
    rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $layer
}

proc cell_name {kind args} {
    return [string map {. p} [join [concat $kind $args] _]]
}

# Remember a cell's outline and its pins on metal2, relative to its origin.
proc record_cell {name pins} {
    global cells
    select top cell
    dict set cells $name bbox [box values]
    lassign [box values] x1 y1 x2 y2
    dict set cells $name area [expr {($x2 - $x1) * ($y2 - $y1)}]
    dict set cells $name pins $pins
    select clear
    save $name
}

proc label_point {label} {
    findlabel $label
    return [lrange [box values] 0 1]
}

# Device cells

proc mos_cell {kind w l} {
    global cells
    set w [expr {round($w * 10000.0) / 10000.0}]
    set name [cell_name $kind w[format %g $w] l[format %g $l]]
    if {[dict exists $cells $name]} {return $name}
    load $name
    box values 0 0 0 0
    # The generator centres the channel, so it rounds a width to 10 nm. The rest of the
    # width is added as a strip along the bottom edge, with the poly end cap moved down.
    set drawn [expr {floor($w * 100.0 + 1e-6) / 100.0}]
    set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $drawn l $l nf 1 m 1 topc 1 botc 0 guard 0]]
    sg13g2::sg13_lv_${kind}_draw $parameters
    set pins [list D [label_point D] G [label_point G] S [label_point S]]
    set extra [grid [expr {$w - $drawn}]]
    if {$extra > 0} {
        set diffusion [string index $kind 0]diff
        select top cell
        select area [string index $kind 0]fet
        lassign [select bbox] gate_x1 edge gate_x2
        select top cell
        select area $diffusion
        lassign [select bbox] x1 y1 x2
        select clear
        rect $x1 [expr {$edge - $extra}] $x2 $edge $diffusion
        rect $gate_x1 [expr {$edge - 0.18 - $extra}] $gate_x2 [expr {$edge - 0.18}] poly
    }

    # Pads below the source and drain, and above the gate, keep narrow contacts over the
    # minimum Metal1 and Metal2 areas.
    foreach pin {D S} {
        lassign [dict get $pins $pin] x y
        rect [expr {$x - 0.1}] [expr {$y - 0.45}] [expr {$x + 0.1}] [expr {$y + 0.1}] metal1
        rect [expr {$x - 0.1}] [expr {$y - 0.65}] [expr {$x + 0.1}] [expr {$y + 0.1}] metal2
    }
    lassign [dict get $pins G] x y
    set source_x [lindex [dict get $pins S] 0]
    if {abs($source_x - $x) < 0.45} {
        # A short gate leaves no room for a Metal3 stub between the source and drain stubs,
        # so its pin is moved beside the source on a Metal2 jog.
        set jog_x [expr {$source_x + 0.45}]
        set jog_y [expr {$y + 0.8}]
        rect [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$jog_y + 0.1}] metal2
        rect [expr {$x - 0.1}] [expr {$jog_y - 0.1}] [expr {$jog_x + 0.15}] [expr {$jog_y + 0.1}] metal2
        dict set pins G [list $jog_x $jog_y]
    } else {
        rect [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.6}] metal2
    }
    record_cell $name $pins
    return $name
}

# Resistor segments joined in series by Metal1 straps, so that both ends are at the top.
proc rppd_cell {w l count} {
    global cells
    set name [cell_name rppd w[format %g $w] l[format %g $l] n$count]
    if {[dict exists $cells $name]} {return $name}
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l nx $count guard 0 bar 0 vias 0]]
    sg13g2::rppd_draw $parameters
    for {set index 0} {$index < $count} {incr index} {
        lappend top [label_point R1_$index]
        lappend bottom [label_point R2_$index]
    }
    for {set index 0} {$index < $count - 1} {incr index} {
        if {$index % 2 == 0} {set ends $bottom} else {set ends $top}
        lassign [lindex $ends $index] x1 y
        lassign [lindex $ends [expr {$index + 1}]] x2
        rect $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] metal1
    }
    foreach end [list [lindex $top 0] [lindex $top end]] {
        lassign $end x y
        rect [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}] metal1
        square $x $y 0.2 via1
        rect [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.6}] metal2
    }
    record_cell $name [list A [lindex $top 0] B [lindex $top end]]
    return $name
}

# MIM plate with both plates brought down to Metal2 above its top edge. The top plate
# leaves through TopMetal2, because TopMetal1 may not cross the MIM edge (MIM.e).
proc cmim_cell {w l} {
    global cells
    set name [cell_name cmim w[format %g $w] l[format %g $l]]
    if {[dict exists $cells $name]} {return $name}
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
    sg13g2::cap_cmim_draw $parameters
    select top cell
    lassign [box values] x1 y1 x2 y2
    set top_x [grid [expr {$x2 - 2.0}]]
    set plate_y [grid [expr {$l / 2.0 - 1.5}]]
    set top_y [grid [expr {$y2 + 3.4}]]
    square $top_x $plate_y 1.9 via6
    rect [expr {$top_x - 1.0}] [expr {$plate_y - 1.0}] [expr {$top_x + 1.0}] [expr {$top_y + 1.0}] metal7
    square $top_x $top_y 1.9 via6
    square $top_x $top_y 2.0 metal6
    square $top_x $top_y 1.0 metal5
    square $top_x $top_y 0.62 via5
    set bottom_x [grid [expr {$x1 + 1.5}]]
    set bottom_y [grid [expr {$y2 + 1.6}]]
    rect [expr {$bottom_x - 0.5}] [expr {$y2 - 0.5}] [expr {$bottom_x + 0.5}] [expr {$bottom_y + 0.5}] metal5
    foreach {x y} [list $top_x $top_y $bottom_x $bottom_y] {
        foreach layer {metal4 metal3 metal2} {
            rect [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}] $layer
        }
        square $x $y 0.2 via4
        square $x $y 0.2 via3
    }
    record_cell $name [list A [list $top_x $top_y] B [list $bottom_x $bottom_y]]
    return $name
}

proc device_cell {kind w l count} {
    switch $kind {
        nmos - pmos {return [mos_cell $kind $w $l]}
        rppd {return [rppd_cell $w [expr {$l / $count}] $count]}
        cmim {return [cmim_cell $w $l]}
    }
}

# A tile of an array: a unit with its cascode finger above it, or beside it where the pins of
# the two cannot keep apart. The tile is its own cell under the device's name, so that the
# centroid of every device can be read from the GDS. Pins S G D belong to the unit, CS CG CD
# to the cascode.
proc tile_cell {name unit cascode} {
    global cells pin_spacing device_gap
    if {[dict exists $cells $name]} {return $name}
    load $name
    box values 0 0 0 0
    getcell $unit child 0 0 parent 0 0
    set pins [dict get $cells $unit pins]
    if {$cascode ne ""} {
        lassign [dict get $cells $unit bbox] ux1 uy1 ux2 uy2
        lassign [dict get $cells $cascode bbox] cx1 cy1 cx2 cy2
        set unit_xs {}
        foreach {pin point} $pins {lappend unit_xs [lindex $point 0]}
        set offset ""
        for {set step 0} {$step <= 30} {incr step} {
            set dx [expr {(($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.05}]
            if {$ux1 > $cx1 + $dx || $cx2 + $dx > $ux2} continue
            set clear 1
            foreach {pin point} [dict get $cells $cascode pins] {
                foreach x $unit_xs {
                    if {abs([lindex $point 0] + $dx - $x) < $pin_spacing - 1e-6} {set clear 0}
                }
            }
            if {$clear} {
                set offset [list $dx [expr {$uy2 - $cy1 + 0.4}]]
                break
            }
        }
        if {$offset eq ""} {
            set shift [expr {[string match pmos* $unit] ? 0.62 : 0.0}]
            set offset [list [expr {$ux2 - $cx1 + $device_gap - $shift}] [expr {$uy1 - $cy1}]]
        }
        lassign $offset dx dy
        getcell $cascode child 0 0 parent [snap $dx] [snap $dy]
        foreach {pin point} [dict get $cells $cascode pins] {
            lassign $point x y
            lappend pins C$pin [list [expr {$x + [snap $dx]}] [expr {$y + [snap $dy]}]]
        }
    }
    record_cell $name $pins
    set area [dict get $cells $unit area]
    if {$cascode ne ""} {set area [expr {$area + [dict get $cells $cascode area]}]}
    dict set cells $name area $area
    return $name
}

proc cell_width {name} {
    global cells
    lassign [dict get $cells $name bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    # The generator's own N-well margin may overlap the neighbour's.
    if {[string match pmos* $name] || [string match punit* $name]} {set width [expr {$width - 0.62}]}
    return $width
}

proc cell_height {name} {
    global cells
    lassign [dict get $cells $name bbox] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

set cells [dict create]

# Instances are lists of cell name and nets by pin. A MIM of several plates puts them side by
# side, in parallel.
proc instances {device} {
    global resistor_segments
    dict with device {}
    set instances {}
    if {$kind eq "rppd"} {
        set name [device_cell rppd $w $l $resistor_segments]
        return [list [list $name [list A [lindex $nets 0] B [lindex $nets 1]]]]
    }
    set name [device_cell $kind $w $l $count]
    for {set index 0} {$index < $count} {incr index} {
        if {$kind eq "cmim"} {
            lappend instances [list $name [list A [lindex $nets 0] B [lindex $nets 1]]]
        } else {
            lappend instances [list $name [list D [lindex $nets 0] G [lindex $nets 1] S [lindex $nets 2]]]
        }
    }
    return $instances
}

# Common-centroid order along one row: pairs of each device dealt round the two halves,
# singles in the middle.
proc centroid {groups} {
    set half {}
    set middle {}
    set remaining [dict create]
    foreach {device members} $groups {dict set remaining $device $members}
    set dealt 1
    while {$dealt} {
        set dealt 0
        dict for {device members} $remaining {
            if {[llength $members] >= 2} {
                lappend half [lindex $members 0]
                dict set remaining $device [lrange $members 2 end]
                set dealt 1
            }
        }
    }
    dict for {device members} $remaining {set middle [concat $middle $members]}
    set right {}
    foreach member [lreverse $half] {
        lassign $member name nets
        lappend right [list $name [dict merge $nets [list D [dict get $nets S] S [dict get $nets D]]]]
    }
    return [concat $half $middle $right]
}

# Two-dimensional common centroid. Slots pair up through the array's centre. The odd units
# go first: one to the centre slot where the array has one, the others in pairs to the free
# slots nearest the centre, the smallest device nearest. Each device then takes pairs in
# raster order from the bottom line. Free slots hold dummies. The aspect is the line pitch
# over the column pitch, for the distances from the centre.
proc centroid_array {groups columns aspect} {
    set total 0
    foreach {device members} $groups {incr total [llength $members]}
    set lines [expr {max(1, int(ceil(double($total) / $columns)))}]
    set slots [expr {$lines * $columns}]
    set lower {}
    set middle ""
    for {set index 0} {$index < $slots} {incr index} {
        set partner [expr {$slots - 1 - $index}]
        if {$index < $partner} {lappend lower $index} elseif {$index == $partner} {set middle $index}
    }
    set filled [lrepeat $slots {}]

    # Odd units, smallest device first
    set odd {}
    foreach {device members} $groups {
        if {[llength $members] % 2} {lappend odd [list [llength $members] [lindex $members end]]}
    }
    set odd [lsort -integer -index 0 $odd]
    if {[llength $odd] % 2 && $middle ne ""} {
        lset filled $middle [lindex $odd 0 1]
        set odd [lrange $odd 1 end]
    }
    set nearest {}
    foreach slot $lower {
        set dx [expr {$slot % $columns - ($columns - 1) / 2.0}]
        set dy [expr {($slot / $columns - ($lines - 1) / 2.0) * $aspect}]
        lappend nearest [list $slot [expr {hypot($dx, $dy)}]]
    }
    set nearest [lsort -real -index 1 $nearest]
    set used {}
    foreach {first second} $odd {
        set slot [lindex $nearest 0 0]
        set nearest [lrange $nearest 1 end]
        lappend used $slot
        lset filled $slot [lindex $first 1]
        if {$second ne ""} {lset filled [expr {$slots - 1 - $slot}] [lindex $second 1]}
    }

    # Pairs in raster order
    set free {}
    foreach slot $lower {
        if {$slot ni $used} {lappend free $slot}
    }
    foreach {device members} $groups {
        set count [llength $members]
        for {set index 0} {$index + 1 < $count} {incr index 2} {
            set slot [lindex $free 0]
            set free [lrange $free 1 end]
            lset filled $slot [lindex $members $index]
            lset filled [expr {$slots - 1 - $slot}] [lindex $members [expr {$index + 1}]]
        }
    }
    set result {}
    for {set line 0} {$line < $lines} {incr line} {
        lappend result [lrange $filled [expr {$line * $columns}] [expr {($line + 1) * $columns - 1}]]
    }
    return $result
}

# Placement plan

# Rectifier devices of each row by column, bank devices of plain rows, and array devices
set row_devices [dict create]
set array_devices [dict create]
foreach device $devices {
    dict with device {}
    if {[string match *unit $place] || [string match *cascode $place] || $place eq "mirror"} {
        dict lappend array_devices $place $device
    } elseif {$block eq "rectifier"} {
        dict lappend row_devices $place,$inst $device
    } else {
        dict lappend row_devices $place $device
    }
}

# Array lines: tiles of each unit with its cascode, found by the unit's drain net, and a row
# of dummies along every edge.
set array_lines [dict create]
set array_groups [dict create]
set array_slots [dict create]
foreach {array cascode_place array_columns order} $arrays {
    if {![dict exists $array_devices $array]} continue
    set cascodes [dict create]
    if {$cascode_place ne "-" && [dict exists $array_devices $cascode_place]} {
        foreach device [dict get $array_devices $cascode_place] {
            dict set cascodes [lindex [dict get $device nets] 2] $device
        }
    }
    set kind [dict get [lindex [dict get $array_devices $array] 0] kind]
    set supply [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
    set groups {}
    set names {}
    set dummy_unit ""
    set dummy_cascode ""
    foreach device [dict get $array_devices $array] {
        dict with device {}
        lappend names $name
        set unit [mos_cell $kind $w $l]
        set cascode_cell ""
        lassign $nets drain gate source
        set tile_nets [list S $source G $gate D $drain]
        if {[dict exists $cascodes $drain]} {
            set cascode [dict get $cascodes $drain]
            dict unset cascodes $drain
            if {[dict get $cascode count] != $count} {
                error "core: [dict get $cascode name] has [dict get $cascode count] fingers for the $count units of $name"
            }
            lassign [dict get $cascode nets] cascode_drain cascode_gate cascode_source
            set cascode_cell [mos_cell $kind [dict get $cascode w] [dict get $cascode l]]
            lappend tile_nets CS $cascode_source CG $cascode_gate CD $cascode_drain
        }
        if {$dummy_unit eq ""} {set dummy_unit $unit}
        if {$cascode_cell ne "" && $dummy_cascode eq ""} {set dummy_cascode $cascode_cell}
        dict set array_groups $array $name [list $unit $cascode_cell $tile_nets $count]
    }
    if {[dict size $cascodes]} {
        error "core: cascodes [dict keys $cascodes] have no unit in array $array"
    }

    # Tiles under each device's name. A unit without a cascode gets a shorted dummy finger,
    # so that every tile of the array is alike.
    set groups {}
    dict for {name group} [dict get $array_groups $array] {
        lassign $group unit cascode_cell tile_nets count
        if {$cascode_cell eq "" && $dummy_cascode ne ""} {
            set cascode_cell $dummy_cascode
            lappend tile_nets CS $supply CG $supply CD $supply
        }
        set tile [tile_cell ${array}_$name $unit $cascode_cell]
        dict set array_groups $array $name [list $tile $tile_nets $count]
    }
    foreach pattern $order {
        dict for {name group} [dict get $array_groups $array] {
            if {![string match $pattern $name] || [dict exists $groups $name]} continue
            lassign $group tile tile_nets count
            dict set groups $name [lrepeat $count [list $tile $tile_nets]]
        }
    }
    dict for {name group} [dict get $array_groups $array] {
        if {![dict exists $groups $name]} {
            lassign $group tile tile_nets count
            dict set groups $name [lrepeat $count [list $tile $tile_nets]]
        }
    }
    set dummy_nets [list S $supply G $supply D $supply]
    if {$dummy_cascode ne ""} {lappend dummy_nets CS $supply CG $supply CD $supply}
    set dummy [list [tile_cell ${array}_dummy $dummy_unit $dummy_cascode] $dummy_nets]
    # Every tile of an array gets a slot of the widest tile's width and the tallest tile's
    # height, centred in it, so that the slots' symmetry is the drawing's.
    set slot_width 0.0
    set slot_height 0.0
    set tile_names {}
    dict for {name group} [dict get $array_groups $array] {lappend tile_names [lindex $group 0]}
    foreach tile [concat [lindex $dummy 0] $tile_names] {
        set slot_width [expr {max($slot_width, [cell_width $tile])}]
        set slot_height [expr {max($slot_height, [cell_height $tile])}]
    }
    dict set array_slots $array [list $slot_width $slot_height]
    set aspect [expr {($slot_height + $tap_height + $tap_to_device + $row_margin) / ($slot_width + $device_gap)}]
    set lines {}
    lappend lines [lrepeat [expr {$array_columns + 2}] $dummy]
    foreach line [centroid_array $groups $array_columns $aspect] {
        set members [list $dummy]
        foreach member $line {lappend members [expr {[llength $member] ? $member : $dummy}]}
        lappend members $dummy
        lappend lines $members
    }
    lappend lines [lrepeat [expr {$array_columns + 2}] $dummy]
    dict set array_lines $array $lines
}

# A rectifier's devices in one row, in its column's orientation
proc rectifier_segment {row inst orientation order} {
    set groups {}
    if {![dict exists $::row_devices $row,$inst]} {return {}}
    foreach device [dict get $::row_devices $row,$inst] {
        set members {}
        foreach member [instances $device] {
            lassign $member name nets
            if {$orientation eq "mirrored"} {
                set nets [dict merge $nets [list D [dict get $nets S] S [dict get $nets D]]]
            }
            lappend members [list $name $nets]
        }
        lappend groups [dict get $device name] $members
    }
    if {$order eq "centroid"} {return [centroid $groups]}
    set members {}
    foreach {name group} $groups {set members [concat $members $group]}
    return $members
}

proc segment_width {members {slot 0.0}} {
    global device_gap tap_margin
    set width [expr {$tap_margin + 0.3}]
    foreach member $members {
        set width [expr {$width + max([cell_width [lindex $member 0]], $slot) + $device_gap}]
    }
    return $width
}

# Well and tap nets of a rectifier row: the well's net is the rectifier's own port.
proc rectifier_net {net inst} {
    foreach line [dict get $::netlist core lines] {
        lassign $line name nets
        if {$name ne $inst} continue
        set index [lsearch -exact [dict get $::netlist rectifier ports] $net]
        if {$index >= 0} {return [lindex $nets $index]}
    }
    return $net
}

# Members of a plain row in lines no wider than the widest array line, in netlist order, so
# that the fingers of each device sit together
proc plain_lines {members width} {
    set lines {}
    set line {}
    foreach member $members {
        if {[llength $line] && [segment_width [concat $line [list $member]]] > $width} {
            lappend lines $line
            set line {}
        }
        lappend line $member
    }
    if {[llength $line]} {lappend lines $line}
    return $lines
}

set bank_width 0.0
dict for {array lines} $array_lines {
    set slot [lindex [dict get $array_slots $array] 0]
    foreach line $lines {
        set bank_width [expr {max($bank_width, [segment_width $line $slot])}]
    }
}

# Segments of each row: column, orientation, members, tap net
set segments_by_row [dict create]
set layout_rows {}
foreach {row well tap kind} $rows {
    if {$kind eq "array"} {
        if {![dict exists $array_lines $row]} continue
        set index 0
        foreach line [dict get $array_lines $row] {
            incr index
            dict set segments_by_row ${row}_$index [list [list bank plain $line $tap]]
            lappend layout_rows ${row}_$index $well $tap $kind $row
        }
    } elseif {$kind in {rectifier centroid ties}} {
        set column 0
        foreach {inst orientation} $columns {
            set members [rectifier_segment $row $inst $orientation $kind]
            if {[llength $members] || $kind eq "ties"} {
                set tap_net [expr {$tap eq "-" ? "-" : [rectifier_net $tap $inst]}]
                dict lappend segments_by_row $row [list $column $orientation $members $tap_net]
            }
            incr column
        }
        if {[dict exists $segments_by_row $row]} {lappend layout_rows $row $well $tap $kind $row}
    } else {
        if {![dict exists $row_devices $row]} continue
        set members {}
        foreach device [dict get $row_devices $row] {set members [concat $members [instances $device]]}
        set lines [plain_lines $members $bank_width]
        if {[llength $lines] == 1} {
            dict set segments_by_row $row [list [list bank plain $members $tap]]
            lappend layout_rows $row $well $tap $kind $row
            continue
        }
        set index 0
        foreach line $lines {
            incr index
            dict set segments_by_row ${row}_$index [list [list bank plain $line $tap]]
            lappend layout_rows ${row}_$index $well $tap $kind $row
        }
    }
}

# Horizontal placement

set column_width [dict create]
dict for {row segments} $segments_by_row {
    foreach segment $segments {
        lassign $segment column orientation members
        if {$column eq "bank"} continue
        set width [segment_width $members]
        if {![dict exists $column_width $column] || [dict get $column_width $column] < $width} {
            dict set column_width $column $width
        }
    }
}
set column_x [dict create]
set x 0.0
foreach column [lsort -integer [dict keys $column_width]] {
    dict set column_x $column $x
    set x [expr {$x + [dict get $column_width $column] + $column_gap}]
}
set array_width [expr {$x - $column_gap}]
set centre [expr {$array_width / 2.0}]

# Placed items: row, cell, x of origin, nets by pin; taps: row, x1, x2, pin x, well, net
set placed {}
set taps {}
foreach {row well tap kind group} $layout_rows {
    set slot 0.0
    if {$kind eq "array"} {set slot [lindex [dict get $array_slots $group] 0]}
    foreach segment [dict get $segments_by_row $row] {
        lassign $segment column orientation members tap_net
        if {$column eq "bank"} {
            set width [segment_width $members $slot]
            set x1 [expr {$centre - $width / 2.0}]
        } else {
            set width [dict get $column_width $column]
            set x1 [dict get $column_x $column]
            if {$kind ne "ties"} {
                set x1 [expr {$x1 + ($width - [segment_width $members]) / 2.0}]
                set width [segment_width $members]
            }
        }
        set x2 [expr {$x1 + $width}]
        if {$orientation eq "mirrored"} {
            set pin_x [snap [expr {$x2 - $tap_margin / 2.0}]]
            set x [expr {$x1 + 0.3}]
        } else {
            set pin_x [snap [expr {$x1 + $tap_margin / 2.0}]]
            set x [expr {$x1 + $tap_margin}]
        }
        if {$tap_net ne "-"} {
            set well_net [expr {$well eq "-" ? "" : $tap_net}]
            lappend taps [list $row $x1 $x2 $pin_x $well_net $tap_net]
        }
        foreach member $members {
            lassign $member name nets
            lassign [dict get $cells $name bbox] bx1
            set shift [expr {[string match pmos* $name] || [string match punit* $name] ? 0.31 : 0.0}]
            set centring [expr {max($slot - [cell_width $name], 0.0) / 2.0}]
            lappend placed [list $row $name [snap [expr {$x + $centring - $bx1 - $shift}]] $nets]
            set x [expr {$x + max([cell_width $name], $slot) + $device_gap}]
        }
    }
}

# Pins of each row by net, in x. A source or drain on the row's own supply tap drops to the
# tap strip on Metal1 and needs no track; the tap joins a track only where other pins of its
# net need one, or where its net is no supply.
set row_names {}
set row_taps [dict create]
foreach {row well tap kind group} $layout_rows {
    lappend row_names $row
    dict set row_taps $row $tap
}
set pins [dict create]
set drops [dict create]
foreach item $placed {
    lassign $item row name x nets
    dict for {pin point} [dict get $cells $name pins] {
        set net [dict get $nets $pin]
        set pin_x [expr {$x + [lindex $point 0]}]
        if {$pin in {S D} && $net eq [dict get $row_taps $row] && $net in {VDD VSS}} {
            dict set drops "$row [snap $pin_x]" 1
            continue
        }
        dict lappend pins $row [list $net $pin_x $item $pin]
    }
}
foreach tap $taps {
    lassign $tap row x1 x2 pin_x well_net net
    set needed [expr {$net ni {VDD VSS}}]
    if {[dict exists $pins $row]} {
        foreach pin [dict get $pins $row] {
            if {[lindex $pin 0] eq $net} {set needed 1}
        }
    }
    if {$needed} {dict lappend pins $row [list $net $pin_x tap tap]}
}

# Trunks on Metal5 join the tracks of a net in every row that it reaches.
set net_rows [dict create]
set net_xs [dict create]
dict for {row row_pins} $pins {
    foreach pin $row_pins {
        lassign $pin net x
        set index [lsearch $row_names $row]
        if {![dict exists $net_rows $net] || [lsearch [dict get $net_rows $net] $index] < 0} {
            dict lappend net_rows $net $index
        }
        dict lappend net_xs $net $x
    }
}
# Lanes kept free of trunks for the via stacks of the supply straps: one down each rectifier
# column and one every two stack pitches across the bank
set lanes {}
dict for {column x} $column_x {
    lappend lanes [snap [expr {$x + [dict get $column_width $column] / 2.0}]]
}
for {set index -8} {$index <= 8} {incr index} {
    lappend lanes [snap [expr {$centre + $index * 2.0 * $stack_pitch}]]
}

set trunks [dict create]
set taken {}
set trunk_nets {}
dict for {net indices} $net_rows {
    if {[llength $indices] > 1 || $net in $core_ports} {lappend trunk_nets [list $net [llength $indices]]}
}
foreach item [lsort -integer -decreasing -index 1 $trunk_nets] {
    set net [lindex $item 0]
    set indices [lsort -integer [dict get $net_rows $net]]
    set low [lindex $indices 0]
    set high [lindex $indices end]
    set xs [lsort -real [dict get $net_xs $net]]
    set wanted [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {1} {incr step} {
        set x [grid [expr {$wanted + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]]
        set free 1
        foreach other $taken {
            lassign $other other_x other_low other_high other_net
            set keep [expr {"VDD" in [list $net $other_net] ? $supply_trunk_space : $trunk_pitch}]
            if {abs($other_x - $x) < $keep - 0.001 && $other_low <= $high && $low <= $other_high} {
                set free 0
                break
            }
        }
        foreach lane $lanes {
            if {abs($lane - $x) < 1.0} {set free 0}
        }
        if {$free} break
    }
    lappend taken [list $x $low $high $net]
    dict set trunks $net [list $x $low $high]
}

# Tracks on Metal4 over each row's devices, left-edge packed
set tracks [dict create]
set row_tracks [dict create]
foreach row $row_names {
    set spans [dict create]
    if {![dict exists $pins $row]} {
        dict set row_tracks $row 0
        continue
    }
    foreach pin [dict get $pins $row] {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        if {[dict exists $trunks $net]} {
            set trunk_x [lindex [dict get $trunks $net] 0]
            dict set spans $net [list [expr {min([lindex $span 0], $trunk_x)}] [expr {max([lindex $span 1], $trunk_x)}]]
        }
    }
    set intervals {}
    dict for {net span} $spans {
        lassign $span low high
        set middle [expr {($low + $high) / 2.0}]
        lappend intervals [list $net [expr {min($low, $middle - 0.25)}] [expr {max($high, $middle + 0.25)}]]
    }

    # Wires reach 0.25 um past their spans, so spans on one track keep 1.1 um apart. A VDD
    # track takes the lowest track alone, with the next one left empty, to keep the supply's
    # ripple off the signal tracks beside it.
    set track_ends {}
    foreach interval $intervals {
        lassign $interval net low high
        if {$net eq "VDD"} {
            set track_ends [list $high 1e9]
            dict set tracks $row VDD [list 0 $low $high]
        }
    }
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
        if {$net eq "VDD"} continue
        set track -1
        for {set index 0} {$index < [llength $track_ends]} {incr index} {
            if {[lindex $track_ends $index] + 1.1 < $low} {
                set track $index
                break
            }
        }
        if {$track < 0} {
            set track [llength $track_ends]
            lappend track_ends $high
        } else {
            lset track_ends $track $high
        }
        dict set tracks $row $net [list $track $low $high]
    }
    dict set row_tracks $row [llength $track_ends]
}

# Vertical placement. Tracks run over the devices, from the row's device edge up, and a row
# grows where it needs more tracks than its devices are tall. The lines of one array get one
# height, so that the array stays symmetric about its centre.
set row_height [dict create]
set group_height [dict create]
foreach {row well tap kind group} $layout_rows {
    set height 0.0
    foreach item $placed {
        lassign $item item_row name
        if {$item_row eq $row} {set height [expr {max($height, [cell_height $name])}]}
    }
    set tracks_height [expr {[dict get $row_tracks $row] * $track_pitch + 0.3}]
    set height [expr {max($height, $tracks_height)}]
    dict set row_height $row $height
    if {![dict exists $group_height $group] || [dict get $group_height $group] < $height} {
        dict set group_height $group $height
    }
}
set y 0.0
set row_y [dict create]
set track_y0 [dict create]
foreach {row well tap kind group} $layout_rows {
    if {$well ne "-"} {set y [expr {$y + 0.5}]}
    set device_y [expr {$tap eq "-" ? $y : $y + $tap_height + $tap_to_device}]
    set height [expr {$kind eq "ties" ? 0.0 : [dict get $group_height $group]}]
    dict set track_y0 $row [expr {$device_y + 0.25}]
    if {$row eq "passive"} {
        # Tracks keep off the MIM plates (MIM.i), in a channel above the row.
        set height 0.0
        foreach item $placed {
            if {[lindex $item 0] eq $row} {set height [expr {max($height, [cell_height [lindex $item 1]])}]}
        }
        dict set track_y0 $row [expr {$device_y + $height + 1.0}]
        set height [expr {$height + 1.0 + [dict get $row_tracks $row] * $track_pitch}]
    }
    dict set row_y $row [list $y $device_y [expr {$device_y + $height}]]
    puts [format "core: row %-10s at y = %6.2f um, %2d tracks" $row $y [dict get $row_tracks $row]]
    set y [expr {$device_y + $height + $row_margin}]
    # Wells of neighbouring rows keep their spacing, and the MIM plates' TopMetal2 keeps
    # clear of the supply mesh.
    if {$well ne "-"} {set y [expr {$y + 0.5}]}
    if {$row eq "passive"} {set y [expr {$y + 2.5}]}
    if {$kind eq "ties"} {set y [expr {$y + 1.5}]}
}
set core_top $y

proc track_y {row net} {
    return [snap [expr {[dict get $::track_y0 $row] + [lindex [dict get $::tracks $row $net] 0] * $::track_pitch}]]
}

# Drawing

load core
# Instances, bottoms aligned in each row
set origins {}
set row_slot_height [dict create]
foreach {row well tap kind group} $layout_rows {
    if {$kind eq "array"} {dict set row_slot_height $row [lindex [dict get $array_slots $group] 1]}
}
foreach item $placed {
    lassign $item row name x nets
    lassign [dict get $cells $name bbox] bx1 by1
    set centring 0.0
    if {[dict exists $row_slot_height $row]} {
        set centring [expr {([dict get $row_slot_height $row] - [cell_height $name]) / 2.0}]
    }
    set y [snap [expr {[lindex [dict get $row_y $row] 1] + $centring - $by1}]]
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
    lappend origins [list $item $y]
}

# Tap strips and wells. Every well on a signal net is written out for its junction.
set wells {}
set stubs {}
foreach tap $taps {
    lassign $tap row x1 x2 pin_x well_net net
    set y1 [snap [lindex [dict get $row_y $row] 0]]
    set y2 [expr {$y1 + $tap_height}]
    if {$well_net ne ""} {
        set top [expr {max([lindex [dict get $row_y $row] 2] + 0.3, $y1 + 4.5)}]
        set well_x1 [grid [expr {$x1 - 0.3}]]
        set well_x2 [grid [expr {$x2 + 0.3}]]
        set well_y1 [grid [expr {$y1 - 0.3}]]
        set top [grid $top]
        rect $well_x1 $well_y1 $well_x2 $top nwell
        if {$well_net ni {VDD}} {
            lappend wells [list $well_net [expr {($well_x2 - $well_x1) * ($top - $well_y1)}] \
                               [expr {2.0 * ($well_x2 - $well_x1 + $top - $well_y1)}]]
        }
        rect $x1 $y1 $x2 $y2 nsd
        rect [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}] nsc
    } else {
        rect $x1 $y1 $x2 $y2 psd
        rect [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}] psc
    }
    rect [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] metal1
    set pin_y [expr {($y1 + $y2) / 2.0}]
    if {[dict exists $tracks $row $net]} {
        rect [expr {$pin_x - 0.15}] [expr {$pin_y - 0.3}] [expr {$pin_x + 0.15}] [expr {$pin_y + 0.3}] metal2
        square $pin_x $pin_y $via via1
        lappend stubs [list $row $net $pin_x $pin_y]
    }
}

# Pins of the instances
foreach entry $origins {
    lassign $entry item y
    lassign $item row name x nets
    dict for {pin point} [dict get $cells $name pins] {
        set pin_x [expr {$x + [lindex $point 0]}]
        set net [dict get $nets $pin]
        if {[dict exists $drops "$row [snap $pin_x]"]} {
            # Metal1 from the contacts down to the tap strip
            set strip_y [expr {[lindex [dict get $row_y $row] 0] + 0.5}]
            rect [expr {$pin_x - 0.1}] $strip_y [expr {$pin_x + 0.1}] [expr {$y + [lindex $point 1]}] metal1
            continue
        }
        lappend stubs [list $row $net $pin_x [expr {$y + [lindex $point 1]}]]
    }
}

# Stubs on Metal3 from each pin to its track
set half_wire [expr {$wire / 2.0}]
foreach stub $stubs {
    lassign $stub row net x y
    set ty [track_y $row $net]
    square $x $y $via via2
    # A short stub is lengthened upwards to the minimum Metal3 area.
    set low [expr {min($y, $ty) - 0.15}]
    set high [expr {max(max($y, $ty) + 0.15, $low + 0.75)}]
    rect [expr {$x - $half_wire}] $low [expr {$x + $half_wire}] $high metal3
    square $x $ty $via via3
}

# Tracks
dict for {row row_tracks_of} $tracks {
    dict for {net track} $row_tracks_of {
        lassign $track index low high
        set ty [track_y $row $net]
        rect [expr {$low - 0.25}] [expr {$ty - $half_wire}] [expr {$high + 0.25}] [expr {$ty + $half_wire}] metal4
    }
}

# Trunks
dict for {net trunk} $trunks {
    lassign $trunk x low high
    set ys {}
    foreach row $row_names {
        if {[dict exists $tracks $row $net]} {lappend ys [track_y $row $net]}
    }
    set ys [lsort -real $ys]
    rect [expr {$x - $half_wire}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + $half_wire}] [expr {[lindex $ys end] + 0.5}] metal5
    foreach ty $ys {square $x $ty $via via4}
    dict set trunks $net [list $x [lindex $ys 0] [lindex $ys end]]
}

# Supply straps on TopMetal1 over every row tapped to VDD or VSS, each tied down to its tap
# strip by via stacks clear of the trunks, and meshed by TopMetal2 straps across the rows
set straps {}
foreach tap $taps {
    lassign $tap row x1 x2 pin_x well_net net
    if {$net ni {VDD VSS}} continue
    set y1 [snap [lindex [dict get $row_y $row] 0]]
    set strap_y [expr {$y1 + $tap_height / 2.0}]
    lappend straps [list $net $x1 $x2 $strap_y]
    # Stacks fill the strip wherever the trunks and the tap pin leave room. A stack of single
    # cuts has about 38 Ohm, so each stack is a bar two cuts high and several long. VDD bars
    # keep further from the trunks, which carry the rectifiers' inputs and the mirror's nodes.
    set stacks {}
    foreach keep [expr {$net eq "VDD" ? {1.0 0.35} : {0.35}}] {
        if {[llength $stacks]} break
        set blocked [list [list [expr {$pin_x - 0.5}] [expr {$pin_x + 0.5}]]]
        foreach {other trunk} $trunks {
            set trunk_x [lindex $trunk 0]
            lappend blocked [list [expr {$trunk_x - $keep}] [expr {$trunk_x + $keep}]]
        }
        set free {}
        set start [expr {$x1 + 0.2}]
        foreach span [lsort -real -index 0 $blocked] {
            lassign $span low high
            if {$low > $start} {lappend free [list $start [expr {min($low, $x2 - 0.2)}]]}
            set start [expr {max($start, $high)}]
        }
        if {$start < $x2 - 0.2} {lappend free [list $start [expr {$x2 - 0.2}]]}
        foreach span $free {
            lassign $span low high
            while {$high - $low >= 1.0} {
                set length [expr {min($stack_length, $high - $low)}]
                set half [expr {floor($length * 50.0) / 100.0}]
                lappend stacks [list [snap [expr {$low + $half + 0.005}]] $half]
                set low [expr {$low + 2.0 * $half + 0.6}]
            }
        }
    }
    if {![llength $stacks]} {error "core: no room for a via stack on the $net tap strip of row $row at x = $x1"}
    foreach stack $stacks {
        lassign $stack x half
        foreach layer {metal2 metal3 metal4 metal5} {
            rect [expr {$x - $half}] [expr {$strap_y - 0.5}] [expr {$x + $half}] [expr {$strap_y + 0.5}] $layer
        }
        set cut [expr {max($half - 0.2, 0.3)}]
        foreach layer {via1 via2 via3 via4} {
            rect [expr {$x - $cut}] [expr {$strap_y - 0.31}] [expr {$x + $cut}] [expr {$strap_y + 0.31}] $layer
        }
        set cut [expr {max($half - 0.2, 0.31)}]
        rect [expr {$x - $cut}] [expr {$strap_y - 0.31}] [expr {$x + $cut}] [expr {$strap_y + 0.31}] via5
    }
}

# Straps of neighbouring rows too close for TopMetal1 spacing are joined, if of one net.
set placed_straps {}
foreach strap [lsort -real -index 3 $straps] {
    lassign $strap net x1 x2 strap_y
    set low [expr {$strap_y - $strap_width / 2.0}]
    set high [expr {$strap_y + $strap_width / 2.0}]
    if {[llength $placed_straps]} {
        lassign [lindex $placed_straps end] other_net other_x1 other_x2 other_low other_high
        if {$low - $other_high < $strap_space && $other_net eq $net} {
            lset placed_straps end [list $net [expr {min($x1, $other_x1)}] [expr {max($x2, $other_x2)}] $other_low $high]
            continue
        }
        if {$low - $other_high < $strap_space} {
            error "core: supply straps of $other_net and $net only [expr {$low - $other_high}] um apart"
        }
    }
    lappend placed_straps [list $net $x1 $x2 $low $high]
}
set left 1e9
set right -1e9
foreach strap $placed_straps {
    lassign $strap net x1 x2 low high
    rect $x1 $low $x2 $high metal6
    set left [expr {min($left, $x1)}]
    set right [expr {max($right, $x2)}]
}

# Mesh: TopMetal2 straps of each supply near the centre, where every row is, and at the
# edges, with a TopVia2 onto every strap of its net that they cross
set mesh {}
set mesh_xs [list VSS [expr {$left + $mesh_width / 2.0}] VSS [expr {$right - $mesh_width / 2.0}]]
foreach {net offset} {VSS 0 VDD -6 VDD 6 VSS -12 VSS 12 VSS -18 VSS 18 VSS -25 VSS 25 VDD -31 VDD 31} {
    lappend mesh_xs $net [expr {$centre + $offset}]
}
foreach {net x} $mesh_xs {
    set low 1e9
    set high -1e9
    foreach strap $placed_straps {
        lassign $strap strap_net x1 x2 strap_low strap_high
        if {$strap_net ne $net || $x < $x1 + $mesh_width / 2.0 || $x > $x2 - $mesh_width / 2.0} continue
        set low [expr {min($low, $strap_low)}]
        set high [expr {max($high, $strap_high)}]
        rect [expr {$x - $mesh_width / 2.0 + 0.05}] [expr {$strap_low + 0.05}] [expr {$x + $mesh_width / 2.0 - 0.05}] [expr {$strap_high - 0.05}] via6
    }
    if {$low > $high} continue
    rect [expr {$x - $mesh_width / 2.0}] $low [expr {$x + $mesh_width / 2.0}] $high metal7
    lappend mesh [list $net $x $low $high]
}
foreach strap $placed_straps {
    lassign $strap net x1 x2 low high
    set crossed 0
    foreach line $mesh {
        lassign $line mesh_net x
        if {$mesh_net eq $net && $x >= $x1 + $mesh_width / 2.0 && $x <= $x2 - $mesh_width / 2.0} {set crossed 1}
    }
    if {!$crossed} {error "core: no $net mesh strap crosses the strap at y = $low"}
}

# Port labels in the port order of the schematic: supplies on the mesh, the others on their
# trunks
set index 0
set spare_y 0.0
set spare_x 1e9
foreach item $placed {set spare_x [expr {min($spare_x, [lindex $item 2] - 3.0)}]}
set spare_x [expr {min($spare_x, $centre - 70.0)}]
foreach net $core_ports {
    incr index
    # A supply's pin sits at the bottom end of its lowest mesh strap nearest the centre,
    # beside the weight mirror, which draws most of the supply current.
    set strap ""
    foreach line $mesh {
        lassign $line mesh_net x low
        if {$mesh_net ne $net} continue
        if {$strap eq "" || $low < [lindex $strap 2] - 0.01 ||
            (abs($low - [lindex $strap 2]) <= 0.01 && abs($x - $centre) < abs([lindex $strap 1] - $centre))} {
            set strap $line
        }
    }
    if {$strap ne ""} {
        lassign $strap net x low high
        box values [grid [expr {$x - 0.5}]] [grid $low] [grid [expr {$x + 0.5}]] [grid [expr {$low + 1.0}]]
        label $net c metal7
        port make $index
        continue
    }
    if {![dict exists $trunks $net]} {
        # A port that no device of the core uses still gets its own labelled piece of metal.
        rect [expr {$spare_x - 3.0}] $spare_y [expr {$spare_x - 2.5}] [expr {$spare_y + 1.0}] metal5
        dict set trunks $net [list [expr {$spare_x - 2.75}] $spare_y [expr {$spare_y + 0.3}]]
        set spare_y [expr {$spare_y + 2.0}]
    }
    lassign [dict get $trunks $net] x low high
    set y [grid [expr {$high + 0.2}]]
    box values [grid $x] $y [grid $x] $y
    label $net c metal5
    port make $index
}

# Centroid of every array device from the array's centre
set offsets {}
dict for {array lines} $array_lines {
    set xs {}
    set ys {}
    set sums [dict create]
    foreach entry $origins {
        lassign $entry item y
        lassign $item row name x
        if {![string match ${array}_* $name]} continue
        lassign [dict get $cells $name bbox] bx1 by1 bx2 by2
        set cx [expr {$x + ($bx1 + $bx2) / 2.0}]
        set cy [expr {$y + ($by1 + $by2) / 2.0}]
        lappend xs $cx
        lappend ys $cy
        set device [string range $name [string length $array] end]
        set device [string range $device 1 end]
        if {$device eq "dummy"} continue
        if {[dict exists $sums $device]} {
            lassign [dict get $sums $device] sx sy n
            dict set sums $device [list [expr {$sx + $cx}] [expr {$sy + $cy}] [expr {$n + 1}]]
        } else {
            dict set sums $device [list $cx $cy 1]
        }
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    set centre_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set centre_y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    dict for {device sum} $sums {
        lassign $sum sx sy n
        set offset [expr {hypot($sx / $n - $centre_x, $sy / $n - $centre_y)}]
        lappend offsets $offset
        puts [format "core: centroid of %-8s in %-6s %3d units, %.3f um from the centre" $device $array $n $offset]
    }
}
puts [format "core: worst centroid offset %.3f um" [tcl::mathfunc::max {*}$offsets]]

# Junctions of the wells on signal nets, for the decks
set stream [open wells.spice w]
puts $stream "* n-well junctions on signal nets"
puts $stream "* Generated by layout/core.tcl from the drawn wells (make layout writes build/layout/wells.spice)."
set well_nets {}
foreach net $core_ports {
    foreach well $wells {
        if {[lindex $well 0] eq $net && $net ni $well_nets} {lappend well_nets $net}
    }
}
puts $stream ".subckt wells VSS $well_nets"
foreach net $well_nets {
    set area 0.0
    set perimeter 0.0
    foreach well $wells {
        lassign $well well_net well_area well_perimeter
        if {$well_net ne $net} continue
        set area [expr {$area + $well_area}]
        set perimeter [expr {$perimeter + $well_perimeter}]
    }
    set prefix [expr {[string match IN* $net] ? "xin" : "x"}]
    puts $stream [format "%s%s %s VSS ddnwpsub ab=%.4gp pb=%.4gu" $prefix [string tolower [string range $net [expr {[string match IN* $net] ? 2 : 0}] end]] $net $area $perimeter]
}
puts $stream ".ends wells"
close $stream
puts "core: wrote wells.spice ([llength $well_nets] wells)"

# Check and write
select top cell
lassign [box values] x1 y1 x2 y2
set core_area [expr {($x2 - $x1) * ($y2 - $y1)}]
set device_area 0.0
foreach entry $origins {
    lassign [lindex $entry 0] row name
    set device_area [expr {$device_area + [dict get $cells $name area]}]
}
puts [format "core: %.2f um by %.2f um, area %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $core_area]
puts [format "core: device cells %.0f um2, utilisation %.1f%%" $device_area [expr {100.0 * $device_area / $core_area}]]
drc style drc(full)
drc check
drc catchup
set errors [drc listall why]
puts "core: Magic DRC [expr {[llength $errors] / 2}] rules broken"
foreach {why boxes} $errors {puts "  $why: [llength $boxes] [lrange $boxes 0 2]"}
save core
gds write core
puts "core: wrote core.gds"
quit -noprompt
