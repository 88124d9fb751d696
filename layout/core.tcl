# core layout

# Sizes and placement

# Every device: block, name, finger width and length (um), instances (c is the rectifier's
# copies), row, drain, gate, source. A rectifier device names the nets by the rectifier's
# ports, and one in a bank row joins the bank's matched array. XRbc is a chain of rppd
# segments in series, and a MIM plate gives its top plate first.
set devices {
    rectifier Msp   pmos 8      2    1   supply   A    VBP  VDD
    rectifier Mip   pmos 8      0.5  2   supply   G    IN   A
    rectifier Mt    pmos 4      2    1   fold     F    TG   VDD
    rectifier Mc    pmos 4      1    2   supply   T    VBC  F
    rectifier Mk    pmos 4      2    c   fold     C    TG   VDD
    rectifier Mkc   pmos 8      0.5  2c  copy     O    VBC  C
    rectifier Mp    pmos 8      0.25 4   follower VSS  GF   IN
    rectifier Min   nmos 1      1    1   sink     G    IN   B
    rectifier Msn   nmos 5      2    1   sink     B    VBN  VSS
    rectifier Mn    nmos 6      1    2   sink     F    GF   IN
    rectifier Mq    nmos 0.3    2    8   cascode  T    VNC  Q
    rectifier Ms    nmos 2      4    8   unit     Q    VNU  VSS
    bank      Mgp   pmos 2      1    8   punit    GP   VPU  VDD
    bank      Mhp   pmos 2      1    32  punit    HP   VPU  VDD
    bank      Mb5   pmos 2      1    6   punit    P5   VPU  VDD
    bank      Mb6   pmos 2      1    14  punit    P6   VPU  VDD
    bank      Mgc   pmos 0.5    2    8   pcascode VNC  VCP  GP
    bank      Mhc   pmos 0.5    2    32  pcascode VNU  VCP  HP
    bank      Mb5c  pmos 0.5    2    6   pcascode IN5  VCP  P5
    bank      Mb6c  pmos 0.5    2    14  pcascode IN6  VCP  P6
    bank      Mbc   pmos 4      1    8   pcascode VBC  VBC  FR
    bank      Mgu   nmos 2      4    8   unit     GN   GN   VSS
    bank      Mhu   nmos 2      4    32  unit     VNU  VNU  VSS
    bank      Mbs   nmos 2      4    32  unit     BQ   VNU  VSS
    bank      Mb1   nmos 2      4    27  unit     N1   VNU  VSS
    bank      Mb2   nmos 2      4    18  unit     N2   VNU  VSS
    bank      Mb3   nmos 2      4    10  unit     N3   VNU  VSS
    bank      Mb4   nmos 2      4    2   unit     N4   VNU  VSS
    bank      Mr1   nmos 2      4    16  unit     R1   VNU  VSS
    bank      Mr2   nmos 2      4    16  unit     R2   VNU  VSS
    bank      Mr3   nmos 2      4    16  unit     R3   VNU  VSS
    bank      Mr4   nmos 2      4    16  unit     R4   VNU  VSS
    bank      Mr5   nmos 2      4    64  unit     R5   VNU  VSS
    bank      Mr6   nmos 2      4    64  unit     R6   VNU  VSS
    bank      Mf    nmos 2      4    29  unit     FL   VNU  VSS
    bank      Mgn   nmos 0.3    2    8   cascode  VNC  VNC  GN
    bank      Mbq   nmos 0.3    2    32  cascode  VBC  VNC  BQ
    bank      Mb1c  nmos 0.3    2    27  cascode  IN1  VNC  N1
    bank      Mb2c  nmos 0.3    2    18  cascode  IN2  VNC  N2
    bank      Mb3c  nmos 0.3    2    10  cascode  IN3  VNC  N3
    bank      Mb4c  nmos 0.3    2    2   cascode  IN4  VNC  N4
    bank      Mr1c  nmos 0.3    2    16  cascode  D1   VNC  R1
    bank      Mr2c  nmos 0.3    2    16  cascode  D2   VNC  R2
    bank      Mr3c  nmos 0.3    2    16  cascode  D3   VNC  R3
    bank      Mr4c  nmos 0.3    2    16  cascode  D4   VNC  R4
    bank      Mr5c  nmos 0.3    2    64  cascode  D5   VNC  R5
    bank      Mr6c  nmos 0.3    2    64  cascode  D6   VNC  R6
    bank      Mfc   nmos 0.3    2    29  cascode  S    VNC  FL
    bank      Md1   nmos 0.9378 2    1   mirror   D1   D1   VSS
    bank      Mo1   nmos 1      2    3   mirror   S    D1   VSS
    bank      Md2   nmos 0.7906 2    1   mirror   D2   D2   VSS
    bank      Mo2   nmos 1      2    2   mirror   S    D2   VSS
    bank      Md3   nmos 0.6661 2    1   mirror   D3   D3   VSS
    bank      Mo3   nmos 0.75   2    4   mirror   S    D3   VSS
    bank      Md4   nmos 0.4974 2    1   mirror   D4   D4   VSS
    bank      Mo4   nmos 0.5    2    8   mirror   S    D4   VSS
    bank      Md5   nmos 1.3256 2    1   mirror   D5   D5   VSS
    bank      Mo5   nmos 1.2    2    4   mirror   S    D5   VSS
    bank      Md6   nmos 0.6482 2    1   mirror   D6   D6   VSS
    bank      Mo6   nmos 0.7    2    6   mirror   S    D6   VSS
    bank      Rbc   rppd 0.5    20.5 12  passive  VDD  FR   -
    bank      Cbc   cmim 10     10   1   passive  VBC  VDD  -
    bank      Cgn   cmim 25.5   25.5 2   passive  VNC  VSS  -
}

# Inner nodes of a rectifier
set rectifier_nodes {A B C F Q}

# Rectifier columns from left to right: instance, copies, nets on IN G GF T TG O, and
# orientation. The left half is the mirror image of the right.
set rectifiers {
    xr5 4 IN5 G5 G5  T5 T5  D5 mirrored
    xr3 1 IN3 G3 G3  T3 T3  D3 mirrored
    xr1 1 IN1 G1 G1  T1 TG1 D1 mirrored
    xr2 1 IN2 G2 G2  T2 T2  D2 plain
    xr4 1 IN4 G4 GF4 T4 T4  D4 plain
    xr6 4 IN6 G6 GF6 T6 TG6 D6 plain
}

# Rows from bottom to top: name, well net, tap net, block, order, ends. A bank row longer
# than line_width is split into lines, dealt to the same mix of devices where the row is in
# common centroid and cut in table order where it is plain.
set rows {
    passive  -   -   bank      plain    -
    mirror   -   VSS bank      centroid dummy
    unit     -   VSS bank      centroid dummy
    cascode  -   VSS bank      plain    -
    pcascode VDD VDD bank      plain    -
    punit    VDD VDD bank      centroid dummy
    sink     -   VSS rectifier plain    -
    follower IN  IN  rectifier plain    -
    copy     C   C   rectifier plain    -
    supply   VDD VDD rectifier centroid -
    fold     VDD VDD rectifier centroid -
}
set line_width 160.0

set ports {VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 S VBP VBN VCP VCN VPU VNU T1 TG1 G4 GF4 T6 TG6 G6 GF6}

# Rules of the drawing (um)
set tap_height 1.0
set tap_margin 1.0
set tap_to_device 0.5
set device_gap 0.6
set column_gap 3.0
set channel_margin 1.0
set track_pitch 0.5
set trunk_pitch 0.6
set wire 0.2
set via 0.2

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
    set name [cell_name $kind w$w l$l]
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
    set name [cell_name rppd w$w l$l n$count]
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
    set name [cell_name cmim w$w l$l]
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
        rppd {return [rppd_cell $w $l $count]}
        cmim {return [cmim_cell $w $l]}
    }
}

proc cell_width {name} {
    global cells
    lassign [dict get $cells $name bbox] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    # The generator's own N-well margin may overlap the neighbour's.
    if {[string match pmos* $name]} {set width [expr {$width - 0.62}]}
    return $width
}

proc cell_height {name} {
    global cells
    lassign [dict get $cells $name bbox] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Placement plan

set cells [dict create]

# Instances are lists of cell name and nets of drain, gate and source (or of the two passive ends).
# An rppd's count is its segments in series, drawn in one cell.
proc instance {kind w l count drain gate source} {
    set instances {}
    set name [device_cell $kind $w $l $count]
    if {$kind eq "rppd"} {
        return [list [list $name [list A $drain B $gate]]]
    }

    # A MIM of several plates puts them side by side, in parallel.
    for {set index 0} {$index < $count} {incr index} {
        if {$kind eq "cmim"} {
            lappend instances [list $name [list A $drain B $gate]]
        } else {
            lappend instances [list $name [list D $drain G $gate S $source]]
        }
    }
    return $instances
}

# A rectifier's ports take the nets of its column, its inner nodes get the instance name,
# and any other net is the core's own.
proc rectifier_net {net inst ports} {
    set index [lsearch {IN G GF T TG O} $net]
    if {$index >= 0} {return [lindex $ports $index]}
    if {$net in $::rectifier_nodes} {return ${inst}_$net}
    return $net
}

# Devices of one rectifier in one row: name, kind, size, instance count and the nets of
# drain, gate and source
proc rectifier_devices {row inst copies ports} {
    set result {}
    foreach {device_block device kind w l fingers device_row drain gate source} $::devices {
        if {$device_block ne "rectifier" || $device_row ne $row} continue
        set count [expr [string map [list 2c "2*$copies" c $copies] $fingers]]
        set nets {}
        foreach net [list $drain $gate $source] {
            lappend nets [rectifier_net $net $inst $ports]
        }
        lappend result $device $kind $w $l $count $nets
    }
    return $result
}

# Common-centroid order: pairs of each device dealt round the two halves, singles in the middle.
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

# Order a row's devices, and close a matched array with a shorted dummy at each end.
proc arrange {groups order ends supply} {
    if {$order eq "centroid"} {
        set members [centroid $groups]
    } else {
        set members {}
        foreach {device group} $groups {set members [concat $members $group]}
    }
    if {$ends eq "dummy"} {
        set dummy [list D $supply G $supply S $supply]
        set members [concat [list [list [lindex $members 0 0] $dummy]] $members \
                            [list [list [lindex $members end 0] $dummy]]]
    }
    return $members
}

# Segments of each row: column, orientation, instances, and the net of its taps
set segments_by_row [dict create]
set column 0
foreach {inst copies in g gf t tg o orientation} $rectifiers {
    foreach {row well tap block order ends} $rows {
        if {$block ne "rectifier"} continue
        set groups {}
        foreach {device kind w l count nets} [rectifier_devices $row $inst $copies [list $in $g $gf $t $tg $o]] {
            lassign $nets d gate_net s
            if {$orientation eq "mirrored"} {lassign [list $s $d] d s}
            lappend groups $device [instance $kind $w $l $count $d $gate_net $s]
        }
        set members [arrange $groups $order $ends [expr {$well eq "VDD" ? "VDD" : "VSS"}]]
        if {$orientation eq "mirrored"} {set members [lreverse $members]}
        set tap_net [rectifier_net $tap $inst [list $in $g $gf $t $tg $o]]
        dict lappend segments_by_row $row [list $column $orientation $members $tap_net]
    }
    incr column
}

proc segment_width {members} {
    global device_gap tap_margin
    set width [expr {$tap_margin + 0.3}]
    foreach member $members {
        set width [expr {$width + [cell_width [lindex $member 0]] + $device_gap}]
    }
    return $width
}

# Deal the instances of each group round the lines in pairs, so that every line holds the
# same mix of devices.
proc deal {groups count} {
    set lines [lrepeat $count {}]
    set next 0
    foreach {device members} $groups {
        set shares [lrepeat $count {}]
        for {set index 0} {$index < [llength $members]} {incr index 2} {
            set share [lindex $shares $next]
            lappend share {*}[lrange $members $index [expr {$index + 1}]]
            lset shares $next $share
            set next [expr {($next + 1) % $count}]
        }
        for {set index 0} {$index < $count} {incr index} {
            if {[llength [lindex $shares $index]] == 0} continue
            set line [lindex $lines $index]
            lappend line $device [lindex $shares $index]
            lset lines $index $line
        }
    }
    return $lines
}

# Bank rows, with the rectifier devices that join their arrays
set layout_rows {}
foreach {row well tap block order ends} $rows {
    if {$block eq "rectifier"} {
        lappend layout_rows $row $well $tap $block $order $ends
        continue
    }
    set groups {}
    foreach {device_block device kind w l count device_row drain gate source} $devices {
        if {$device_block ne "bank" || $device_row ne $row} continue
        lappend groups $device [instance $kind $w $l $count $drain $gate $source]
    }
    foreach {inst copies in g gf t tg o orientation} $rectifiers {
        foreach {device kind w l count nets} [rectifier_devices $row $inst $copies [list $in $g $gf $t $tg $o]] {
            lappend groups ${inst}_$device [instance $kind $w $l $count {*}$nets]
        }
    }
    set members {}
    foreach {device group} $groups {lappend members {*}$group}
    set count [expr {max(1, int(ceil([segment_width $members] / $line_width)))}]
    if {$count == 1} {
        set lines [list $groups]
    } elseif {$order eq "centroid"} {
        set lines [deal $groups $count]
    } else {
        # Cut a plain row into lines in table order, so that each line carries few nets.
        set lines {}
        set line {}
        set filled {}
        set part {}
        foreach {device group} $groups {
            foreach member $group {
                if {[llength $filled] && [segment_width [concat $filled [list $member]]] > $line_width} {
                    lappend line $device $part
                    lappend lines $line
                    set line {}
                    set filled {}
                    set part {}
                }
                lappend filled $member
                lappend part $member
            }
            if {[llength $part]} {lappend line $device $part}
            set part {}
        }
        if {[llength $line]} {lappend lines $line}
        set count [llength $lines]
    }
    set supply [expr {$well eq "VDD" ? "VDD" : "VSS"}]
    set index 0
    foreach line $lines {
        incr index
        set name [expr {$count > 1 ? "${row}_$index" : $row}]
        set members [arrange $line $order $ends $supply]
        dict set segments_by_row $name [list [list bank plain $members $tap]]
        lappend layout_rows $name $well $tap $block $order $ends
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
foreach {row well tap block order ends} $layout_rows {
    foreach segment [dict get $segments_by_row $row] {
        lassign $segment column orientation members tap_net
        set width [segment_width $members]
        if {$column eq "bank"} {
            set x1 [expr {$centre - $width / 2.0}]
        } else {
            set x1 [expr {[dict get $column_x $column] + ([dict get $column_width $column] - $width) / 2.0}]
        }
        set x2 [expr {$x1 + $width}]
        if {$orientation eq "mirrored"} {
            set pin_x [snap [expr {$x2 - $tap_margin / 2.0}]]
            set x [expr {$x1 + 0.3}]
        } else {
            set pin_x [snap [expr {$x1 + $tap_margin / 2.0}]]
            set x [expr {$x1 + $tap_margin}]
        }
        if {$tap ne "-"} {
            set well_net [expr {$well eq "-" ? "" : $tap_net}]
            lappend taps [list $row $x1 $x2 $pin_x $well_net $tap_net]
        }
        foreach member $members {
            lassign $member name nets
            lassign [dict get $cells $name bbox] bx1
            set shift [expr {[string match pmos* $name] ? 0.31 : 0.0}]
            lappend placed [list $row $name [snap [expr {$x - $bx1 - $shift}]] $nets]
            set x [expr {$x + [cell_width $name] + $device_gap}]
        }
    }
}

# Pins of each row by net, in x
set row_names {}
foreach {row well tap block order ends} $layout_rows {lappend row_names $row}
set pins [dict create]
foreach item $placed {
    lassign $item row name x nets
    dict for {pin point} [dict get $cells $name pins] {
        dict lappend pins $row [list [dict get $nets $pin] [expr {$x + [lindex $point 0]}] $item $pin]
    }
}
foreach tap $taps {
    lassign $tap row x1 x2 pin_x well_net net
    dict lappend pins $row [list $net $pin_x tap tap]
}

# Trunks on Metal5 join the tracks of a net in every channel that it reaches.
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
set trunks [dict create]
set taken {}
set trunk_nets {}
dict for {net indices} $net_rows {
    if {[llength $indices] > 1 || $net in $ports} {lappend trunk_nets [list $net [llength $indices]]}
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
            lassign $other other_x other_low other_high
            if {abs($other_x - $x) < $trunk_pitch - 0.001 && $other_low <= $high && $low <= $other_high} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    lappend taken [list $x $low $high]
    dict set trunks $net [list $x $low $high]
}

# Tracks on Metal4, left-edge packed in each channel
set tracks [dict create]
set channel_tracks [dict create]
foreach row $row_names {
    set spans [dict create]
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

    # Wires reach 0.25 um past their spans, so spans on one track keep 1.1 um apart.
    set track_ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net low high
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
    dict set channel_tracks $row [llength $track_ends]
}

# Vertical placement
set y 0.0
set row_y [dict create]
set track_y0 [dict create]
foreach {row well tap block order ends} $layout_rows {
    if {$well ne "-"} {set y [expr {$y + 0.5}]}
    set height 0.0
    foreach item $placed {
        lassign $item item_row name
        if {$item_row eq $row} {set height [expr {max($height, [cell_height $name])}]}
    }
    set device_y [expr {$tap eq "-" ? $y : $y + $tap_height + $tap_to_device}]
    dict set row_y $row [list $y $device_y [expr {$device_y + $height}]]
    puts [format "core: row %-8s at y = %6.2f um, %2d tracks above" $row $y [dict get $channel_tracks $row]]
    set y [expr {$device_y + $height + $channel_margin}]
    dict set track_y0 $row $y
    set y [expr {$y + ([dict get $channel_tracks $row] - 1) * $track_pitch + $channel_margin}]
}

proc track_y {row net} {
    return [snap [expr {[dict get $::track_y0 $row] + [lindex [dict get $::tracks $row $net] 0] * $::track_pitch}]]
}

# Drawing

load core
# Instances, bottoms aligned in each row
foreach item $placed {
    lassign $item row name x nets
    lassign [dict get $cells $name bbox] bx1 by1
    set y [snap [expr {[lindex [dict get $row_y $row] 1] - $by1}]]
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
    lappend origins [list $item $y]
}

# Tap strips and wells
foreach tap $taps {
    lassign $tap row x1 x2 pin_x well_net net
    set y1 [snap [lindex [dict get $row_y $row] 0]]
    set y2 [expr {$y1 + $tap_height}]
    if {$well_net ne ""} {
        set top [expr {max([lindex [dict get $row_y $row] 2] + 0.3, $y1 + 4.5)}]
        rect [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] $top nwell
        rect $x1 $y1 $x2 $y2 nsd
        rect [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}] nsc
    } else {
        rect $x1 $y1 $x2 $y2 psd
        rect [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {$y2 - 0.2}] psc
    }
    rect [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] metal1
    set pin_y [expr {($y1 + $y2) / 2.0}]
    rect [expr {$pin_x - 0.15}] [expr {$pin_y - 0.3}] [expr {$pin_x + 0.15}] [expr {$pin_y + 0.3}] metal2
    square $pin_x $pin_y $via via1
    lappend stubs [list $row $net $pin_x $pin_y]
}

# Pin positions of the instances
foreach entry $origins {
    lassign $entry item y
    lassign $item row name x nets
    dict for {pin point} [dict get $cells $name pins] {
        lappend stubs [list $row [dict get $nets $pin] [expr {$x + [lindex $point 0]}] [expr {$y + [lindex $point 1]}]]
    }
}

# Stubs on Metal3 from each pin up to its track
set half_wire [expr {$wire / 2.0}]
foreach stub $stubs {
    lassign $stub row net x y
    set ty [track_y $row $net]
    square $x $y $via via2
    rect [expr {$x - $half_wire}] [expr {$y - 0.15}] [expr {$x + $half_wire}] [expr {$ty + 0.15}] metal3
    square $x $ty $via via3
}

# Tracks
dict for {row row_tracks} $tracks {
    dict for {net track} $row_tracks {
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

# Port labels on the trunks, in the port order of the schematic
set index 0
set spare_y 0.0
foreach net $ports {
    incr index
    if {![dict exists $trunks $net]} {
        # A port that no device of the core uses still gets its own labelled piece of metal.
        rect -3.0 $spare_y -2.5 [expr {$spare_y + 1.0}] metal5
        dict set trunks $net [list -2.75 $spare_y [expr {$spare_y + 0.3}]]
        set spare_y [expr {$spare_y + 2.0}]
    }
    lassign [dict get $trunks $net] x low high
    set y [grid [expr {$high + 0.2}]]
    box values [grid $x] $y [grid $x] $y
    label $net c metal5
    port make $index
}

# Check and write
select top cell
puts "core: [box values] um"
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
