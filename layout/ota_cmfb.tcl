# device sizes and connections
# kind, total width and length in um, fingers, then drain gate source body
set devices(ota) {
    M1  pmos 420 1    42 TAIL  VBP  VDD   VDD
    M2  pmos 320 0.25 64 FOLDN INP  TAIL  TAIL
    M3  pmos 320 0.25 64 FOLDP INN  TAIL  TAIL
    M4  nmos 25  0.5  5  SINKP VBN  VSS   VSS
    M5  nmos 185 0.5  37 SINKP VCTL VSS   VSS
    M6  nmos 25  0.5  5  SINKN VBN  VSS   VSS
    M7  nmos 185 0.5  37 SINKN VCTL VSS   VSS
    M8  nmos 200 0.5  40 FOLDP VBNS SINKP VSS
    M9  nmos 200 0.5  40 FOLDN VBNS SINKN VSS
    M10 nmos 120 0.5  24 OUTP  VBNC FOLDP VSS
    M11 nmos 120 0.5  24 OUTN  VBNC FOLDN VSS
    M12 pmos 200 0.5  40 OUTP  VBPC CASP  VDD
    M13 pmos 200 0.5  40 OUTN  VBPC CASN  VDD
    M14 pmos 84  1    12 CASP  VBP  VDD   VDD
    M15 pmos 84  1    12 CASN  VBP  VDD   VDD
}
set devices(cmfb) {
    M1  pmos 2 0.13 1 P1B   P1  VDD   VDD
    M2  nmos 1 0.13 1 P1B   P1  VSS   VSS
    M3  pmos 2 0.13 1 P2B   P2  VDD   VDD
    M4  nmos 1 0.13 1 P2B   P2  VSS   VSS
    M5  nmos 1 0.13 1 TOPP1 P2  OUTP  VSS
    M6  pmos 2 0.13 1 TOPP1 P2B OUTP  VDD
    M7  nmos 1 0.13 1 TOPN1 P2  OUTN  VSS
    M8  pmos 2 0.13 1 TOPN1 P2B OUTN  VDD
    M9  nmos 2 0.13 1 GATE1 P2  VCTL  VSS
    M10 nmos 1 0.13 1 TOPP1 P1  VCM   VSS
    M11 pmos 2 0.13 1 TOPP1 P1B VCM   VDD
    M12 nmos 1 0.13 1 TOPN1 P1  VCM   VSS
    M13 pmos 2 0.13 1 TOPN1 P1B VCM   VDD
    M14 nmos 2 0.13 1 GATE1 P1  VBREF VSS
    M15 nmos 1 0.13 1 TOPP2 P1  OUTP  VSS
    M16 pmos 2 0.13 1 TOPP2 P1B OUTP  VDD
    M17 nmos 1 0.13 1 TOPN2 P1  OUTN  VSS
    M18 pmos 2 0.13 1 TOPN2 P1B OUTN  VDD
    M19 nmos 2 0.13 1 GATE2 P1  VCTL  VSS
    M20 nmos 1 0.13 1 TOPP2 P2  VCM   VSS
    M21 pmos 2 0.13 1 TOPP2 P2B VCM   VDD
    M22 nmos 1 0.13 1 TOPN2 P2  VCM   VSS
    M23 pmos 2 0.13 1 TOPN2 P2B VCM   VDD
    M24 nmos 2 0.13 1 GATE2 P2  VBREF VSS
}

# mim capacitors: width and length in um, top plate, bottom plate
set capacitors(ota) {
    C1 12.9 12.9 OUTP VSS
    C2 12.9 12.9 OUTN VSS
}
set capacitors(cmfb) {
    C1 7 7 TOPP1 GATE1
    C2 7 7 TOPN1 GATE1
    C3 7 7 TOPP2 GATE2
    C4 7 7 TOPN2 GATE2
}

set ports(ota) {INP INN VCTL VBP VBPC VBN VBNS VBNC OUTP OUTN VDD VSS}
set ports(cmfb) {OUTP OUTN VCM VBREF P1 P2 VCTL VDD VSS}

# floorplan
# rows run from top to bottom and list their units, which share out each device's fingers
# in an over row the wires run in metal3 across the fingers, with one gate net on each side
# in a channel row they run in channels beside the row, and every gate faces one way
set rows(ota) {
    {mode over units {M14 M15 M15 M14 M14 M15 M15 M14}}
    {mode over units {M12 M13 M13 M12 M12 M13 M13 M12}}
    {mode over units {M1 M1 M1 M1 M1 M1}}
    {mode over units {M2 M3 M3 M2 M2 M3 M3 M2}}
    {mode over units {M3 M2 M2 M3 M3 M2 M2 M3}}
    {mode over units {M10 M11 M11 M10 M10 M11 M11 M10}}
    {mode over units {M8 M9 M9 M8 M8 M9 M9 M8}}
    {mode over units {M4 M6 M5 M7 M7 M5 M6 M4}}
    {mode over units {M5 M7 M4 M6 M6 M4 M7 M5}}
}
set rows(cmfb) {
    {mode channel gates bottom dummies 0 units {M6 M8 M11 M13 M1 M3 M23 M21 M18 M16}}
    {mode channel gates top dummies 0 units {M5 M7 M9 M10 M12 M14 M2 M4 M24 M22 M20 M19 M17 M15}}
}
set bottom_gates(ota) {INN VCTL}
set bottom_gates(cmfb) {}
set cap_rows(ota) {below C1 C2}
set cap_rows(cmfb) {above C1 C2 C4 C3}

# trunks in metal4 at the sides join the buses of a net
set sides(ota) {
    both  {VDD VSS TAIL}
    left  {INP OUTP FOLDP SINKP CASP VBP VBN VBNC}
    right {INN OUTN FOLDN SINKN CASN VBPC VBNS VCTL}
}
set sides(cmfb) {
    both  {VDD VSS}
    left  {TOPP1 TOPN1 GATE1 OUTP VCM P1 P1B}
    right {TOPP2 TOPN2 GATE2 OUTN VBREF VCTL P2 P2B}
}

# rules of thumb, in um
set unit_gap 0.6
# at full coverage the generator's drain and source vias come within 0.15 um of the gate strip in metal2
set via_cover 80
set dummy_fingers 2
set tap_offset 1.0
set well_margin 0.6
set row_gap 2.5
set channel_pitch 0.8
set trunk_width 0.6
set trunk_pitch 1.2
set drop_width 0.6

proc snap {value} {
    expr {round($value / 0.005) * 0.005}
}

proc at {x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
}

proc fill {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc via {level x y width height} {
    set x [snap $x]
    set y [snap $y]
    set half_width [expr {floor($width * 100 + 1e-6) / 200.0}]
    set half_height [expr {floor($height * 100 + 1e-6) / 200.0}]
    at [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
    # the kit's via procedures read the box in internal units
    units internal
    sg13g2::via${level}_draw
    units microns
}

# a flat table with the name first becomes a dict of the remaining fields
proc by_name {table width} {
    set result {}
    for {set i 0} {$i < [llength $table]} {incr i $width} {
        dict set result [lindex $table $i] [lrange $table [expr {$i + 1}] [expr {$i + $width - 1}]]
    }
    return $result
}

proc bbox_of {layers} {
    select top cell
    select area $layers
    return [select bbox]
}

# unit cells
# each generated cell is measured once: diffusion, contact row, source and drain vias, gate contact
proc unit_cell {kind width length fingers dummy} {
    global made top_cell
    set key [list $kind $width $length $fingers $dummy]
    if {[info exists made($key)]} {
        return $made($key)
    }
    global via_cover
    set via [expr {$dummy ? 0 : $via_cover}]
    set gate_via [expr {$dummy ? 0 : 100}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $width l $length nf $fingers m 1 \
        guard 0 topc 1 botc 0 conn_gates 1 doports 0 viasrc $via viadrn $via viagate $gate_via]
    load $cell
    set diffusion [expr {$kind eq "nmos" ? "ndiff,ndc" : "pdiff,pdc"}]
    set contact [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
    lassign [bbox_of $diffusion] dx0 dy0 dx1 dy1
    lassign [bbox_of $contact] cx0 cy0 cx1 cy1
    lassign [bbox_of $kind] gx0 gy0 gx1 gy1
    lassign [bbox_of pc] px0 py0 px1 py1
    set strip [list $cy0 $cy1]
    if {!$dummy} {
        select top cell
        box values ${cx0}um ${gy0}um ${cx1}um ${gy1}um
        select area via1
        lassign [select bbox] vx0 vy0 vx1 vy1
        set strip [list $vy0 $vy1]
    }
    dict set geometry diffusion [list $dx0 $dy0 $dx1 $dy1]
    dict set geometry first [expr {$cx0 + 0.08}]
    dict set geometry pitch [expr {($cx1 - $cx0 - 0.16) / $fingers}]
    dict set geometry strip $strip
    dict set geometry gate [expr {($py0 + $py1) / 2.0}]
    dict set geometry gate_top [expr {$py1 + 0.1}]
    set made($key) [list $cell $geometry]
    load $top_cell
    return $made($key)
}

# bookkeeping of wires
proc bus {net y width x0 x1} {
    global buses
    lappend buses [list $net $y $width $x0 $x1]
}

proc tap {kind well x0 x1 y} {
    if {$kind eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    fill $diffusion [expr {$x0 - 0.07}] [expr {$y - 0.22}] [expr {$x1 + 0.07}] [expr {$y + 0.22}]
    fill $contact $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    fill m1 [expr {$x0 - 0.05}] [expr {$y - 0.15}] [expr {$x1 + 0.05}] [expr {$y + 0.15}]
    via 1 [expr {($x0 + $x1) / 2.0}] $y [expr {$x1 - $x0 - 0.2}] 0.2
    via 2 [expr {($x0 + $x1) / 2.0}] $y [expr {$x1 - $x0 - 0.2}] 0.2
    bus $well $y 0.4 $x0 $x1
}

# one row of units
# returns the bottom of the row
proc draw_row {name spec top} {
    global devices bottom_gates unit_gap dummy_fingers tap_offset well_margin channel_pitch wells slots used
    set mode [dict get $spec mode]
    set pattern [dict get $spec units]
    set dummies [expr {[dict exists $spec dummies] ? [dict get $spec dummies] : 1}]

    # fingers of each unit, shared among the units of a device in every row
    set units {}
    foreach device $pattern {
        lassign [dict get [by_name $devices($name) 9] $device] kind width length fingers drain gate source body
        set count [dict get $slots $device]
        dict incr used $device
        set index [dict get $used $device]
        set share [expr {$fingers / $count + (($index - 1) < ($fingers % $count) ? 1 : 0)}]
        if {$mode eq "over"} {
            set flip [expr {$gate in $bottom_gates($name)}]
        } else {
            set flip [expr {[dict get $spec gates] eq "bottom"}]
        }
        set finger_width [snap [expr {double($width) / $fingers}]]
        lappend units [list $device $kind $finger_width $length $share $flip 0 $drain $gate $source]
    }
    lassign [lindex $units 0] - kind finger_width length - flip
    set well [lindex [dict get [by_name $devices($name) 9] [lindex $pattern 0]] 7]
    if {$dummies} {
        set dummy [list "" $kind $finger_width $length $dummy_fingers [expr {$mode eq "channel" && $flip}] 1 $well $well $well]
        set units [list $dummy {*}$units $dummy]
    }

    # cells and widths
    set total [expr {-$unit_gap}]
    foreach unit $units {
        lassign $unit device unit_kind unit_width unit_length share flip dummy
        if {$mode eq "over" && ($unit_kind ne $kind || $unit_width != $finger_width || $unit_length != $length)} {
            error "row of $name mixes unit sizes: [lindex $units 0] and $unit"
        }
        lassign [unit_cell $unit_kind $unit_width $unit_length $share $dummy] cell geometry
        lassign [dict get $geometry diffusion] dx0 dy0 dx1 dy1
        set total [expr {$total + $dx1 - $dx0 + $unit_gap}]
        lappend cells $cell
        lappend geometries $geometry
    }
    set left [expr {-$total / 2.0}]
    set right [expr {$total / 2.0}]

    # heights, in the unit's own frame, where the gate lies upwards
    set gate_top -1e9
    set strip_low 1e9
    set strip_high -1e9
    set diffusion_low 1e9
    foreach geometry $geometries unit $units {
        if {[lindex $unit 6]} continue
        set gate_y [dict get $geometry gate]
        set gate_top [expr {max($gate_top, [dict get $geometry gate_top])}]
        lassign [dict get $geometry strip] low high
        set strip_low [expr {min($strip_low, $low)}]
        set strip_high [expr {max($strip_high, $high)}]
        lassign [dict get $geometry diffusion] - dy0
        set diffusion_low [expr {min($diffusion_low, $dy0)}]
    }

    # nets of the row
    set gate_nets {}
    set strip_nets {}
    foreach unit $units {
        lassign $unit device - - - - - dummy drain gate source
        if {$dummy} continue
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {$net ni $strip_nets} {lappend strip_nets $net}
        }
    }

    if {$mode eq "over"} {
        # the strips of flipped units are mirrored, so the buses keep to the span that both share
        if {[llength [lsort -unique [lmap unit $units {lindex $unit 5}]]] > 1} {
            set reach [expr {min(-$strip_low, $strip_high)}]
            set strip_low [expr {-$reach}]
            set strip_high $reach
        }
        set tap_high [expr {$gate_y + $tap_offset}]
        set tap_low [expr {-$tap_high}]
        set half [expr {$tap_high + 0.22 + $well_margin}]
        set centre [expr {$top - $half}]
        set bottom [expr {$centre - $half}]
    } else {
        set sign [expr {[dict get $spec gates] eq "bottom" ? -1 : 1}]
        set gate_start [expr {$gate_top + 0.6}]
        set gate_end [expr {$gate_start + [llength $gate_nets] * $channel_pitch}]
        set strip_start [expr {$strip_low - 0.6}]
        set strip_end [expr {$strip_start - [llength $strip_nets] * $channel_pitch}]
        set tap_far [expr {$strip_end - $tap_offset + 0.2}]
        set far [expr {$tap_far - 0.22 - $well_margin}]
        set near [expr {$gate_end + 0.3}]
        if {$sign > 0} {
            set centre [expr {$top - $near}]
            set bottom [expr {$centre + $far}]
        } else {
            set centre [expr {$top + $far}]
            set bottom [expr {$centre - $near}]
        }
    }

    # units
    set x $left
    foreach unit $units cell $cells geometry $geometries {
        lassign $unit device unit_kind - - share flip dummy drain gate source
        lassign [dict get $geometry diffusion] dx0 dy0 dx1 dy1
        set origin [expr {$x - $dx0}]
        set x [expr {$x + $dx1 - $dx0 + $unit_gap}]
        box values 0 0 0 0
        getcell $cell [expr {$flip ? "v" : "0"}] child 0 0 parent [snap $origin]um [snap $centre]um
        set facing [expr {$flip ? -1 : 1}]
        set first [expr {$origin + [dict get $geometry first]}]
        set pitch [dict get $geometry pitch]
        lassign [dict get $geometry strip] low high
        set unit_gate [dict get $geometry gate]

        # dummies: every terminal tied to the nearest tap in metal1
        if {$dummy} {
            if {$mode eq "over"} {
                set tap_y [expr {$centre + $tap_high}]
                set from [expr {$centre + $dy0}]
            } else {
                set tap_y [expr {$centre + $sign * $tap_far}]
                set from [expr {$centre + $sign * [dict get $geometry gate_top]}]
            }
            fill m1 [expr {$origin + $dx0}] $from [expr {$origin + $dx1}] $tap_y
            continue
        }

        # sources and drains
        for {set j 0} {$j <= $share} {incr j} {
            set net [expr {$j % 2 ? $source : $drain}]
            lappend contacts [list $net [expr {$first + $j * $pitch}] [expr {$centre + $facing * $low}] [expr {$centre + $facing * $high}]]
        }

        # gates, at every finger
        for {set k 0} {$k < $share} {incr k} {
            lappend gates [list $gate [expr {$first + ($k + 0.5) * $pitch}] [expr {$centre + $facing * $unit_gate}] $facing]
        }
    }

    if {$mode eq "over"} {
        set count [llength $strip_nets]
        set pitch [expr {($strip_high - $strip_low) / $count}]
        set width [expr {min($pitch - 0.45, 1.0)}]
        if {$width < 0.3} {
            error "row of $name is too narrow for $count buses"
        }
        foreach net $strip_nets {
            set index [lsearch $strip_nets $net]
            set y [expr {$centre + $strip_low + ($index + 0.5) * $pitch}]
            dict set bus_y $net $y
            bus $net $y $width $left $right
        }
        foreach contact $contacts {
            lassign $contact net x
            via 2 $x [dict get $bus_y $net] 0.2 [expr {$width - 0.1}]
        }
        foreach entry $gates {
            lassign $entry net x y facing
            dict set gate_bus $facing $net $y
            via 2 $x $y 0.2 0.2
        }
        dict for {facing nets} $gate_bus {
            if {[dict size $nets] > 1} {
                error "row of $name has more than one gate net on one side: [dict keys $nets]"
            }
            dict for {net y} $nets {
                bus $net $y 0.4 $left $right
            }
        }
        foreach y [list [expr {$centre + $tap_high}] [expr {$centre + $tap_low}]] {
            tap $kind $well $left $right $y
        }
    } else {
        foreach net $gate_nets {
            set index [lsearch $gate_nets $net]
            set y [expr {$centre + $sign * ($gate_start + ($index + 0.5) * $channel_pitch)}]
            dict set bus_y $net $y
            bus $net $y 0.4 $left $right
        }
        foreach entry $gates {
            lassign $entry net x y
            set end [dict get $bus_y $net]
            fill m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$end + $sign * 0.2}]
            via 2 $x $end 0.2 0.2
        }
        set bus_y {}
        foreach net $strip_nets {
            set index [lsearch $strip_nets $net]
            set y [expr {$centre + $sign * ($strip_start - ($index + 0.5) * $channel_pitch)}]
            dict set bus_y $net $y
            bus $net $y 0.4 $left $right
        }
        foreach contact $contacts {
            lassign $contact net x low high
            set end [dict get $bus_y $net]
            set from [expr {$sign > 0 ? min($low, $high) : max($low, $high)}]
            fill m2 [expr {$x - 0.1}] [expr {$from + $sign * 0.1}] [expr {$x + 0.1}] [expr {$end - $sign * 0.2}]
            via 2 $x $end 0.2 0.2
        }
        tap $kind $well $left $right [expr {$centre + $sign * $tap_far}]
    }

    # n-well over the whole row, taps included
    if {$kind eq "pmos"} {
        lappend wells [list $well [expr {$left - $well_margin}] $bottom [expr {$right + $well_margin}] $top]
    }
    return $bottom
}

# capacitors in a row above or below the transistors, each plate wired by a metal4 drop to its net
proc draw_caps {name spec y} {
    global capacitors drops
    set side [lindex $spec 0]
    set toward [expr {$side eq "below" ? 1 : -1}]
    set total 0
    foreach cap [lrange $spec 1 end] {
        lassign [dict get [by_name $capacitors($name) 5] $cap] width length top_plate bottom_plate
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 0]
        load $cell
        lassign [bbox_of m5] mx0 my0 mx1 my1
        load $name
        lappend placed [list $cell $mx0 $my0 $mx1 $my1 $top_plate $bottom_plate]
        set total [expr {$total + $mx1 - $mx0 + 3.0}]
    }
    set x [expr {-($total - 3.0) / 2.0}]
    foreach entry $placed {
        lassign $entry cell mx0 my0 mx1 my1 top_plate bottom_plate
        set centre_x [expr {$x - $mx0}]
        set centre_y [expr {$y - $my1 - ($toward > 0 ? 2.5 : 0)}]
        set x [expr {$x + $mx1 - $mx0 + 3.0}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap $centre_x]um [snap $centre_y]um
        set quarter [expr {($mx1 - $mx0) / 4.0}]
        set edge [expr {$centre_y + ($toward > 0 ? $my1 : $my0)}]

        # top plate up through topvia1 beside the bottom plate
        set pad_x [expr {$centre_x + $quarter}]
        set pad_y [expr {$edge + $toward * 1.5}]
        fill m6 [expr {$pad_x - 1.0}] $centre_y [expr {$pad_x + 1.0}] [expr {$pad_y + $toward * 1.0}]
        fill m5 [expr {$pad_x - 0.6}] [expr {$pad_y - 0.6}] [expr {$pad_x + 0.6}] [expr {$pad_y + 0.6}]
        via 5 $pad_x $pad_y 0.62 0.62
        via 4 $pad_x $pad_y 0.3 0.3
        lappend drops [list $top_plate $pad_x $pad_y $toward]

        # bottom plate
        set tab_x [expr {$centre_x - $quarter}]
        set tab_y [expr {$edge - $toward * 0.6}]
        via 4 $tab_x $tab_y 0.3 0.3
        lappend drops [list $bottom_plate $tab_x $tab_y $toward]
    }
    return [expr {$centre_y + $my0 - ($toward < 0 ? 2.5 : 0)}]
}

proc draw_cell {name} {
    global rows cap_rows sides ports buses drops wells top_cell row_gap
    global trunk_width trunk_pitch drop_width slots used
    set buses {}
    set slots {}
    set used {}
    foreach row $rows($name) {
        foreach device [dict get $row units] {
            dict incr slots $device
        }
    }
    set drops {}
    set wells {}
    set top_cell $name
    cellname create $name
    load $name

    # transistor rows
    set spec $cap_rows($name)
    set y 0.0
    if {[lindex $spec 0] eq "above"} {
        set y [expr {[draw_caps $name $spec $y] - $row_gap}]
    }
    foreach row $rows($name) {
        set y [expr {[draw_row $name $row $y] - $row_gap}]
    }
    if {[lindex $spec 0] eq "below"} {
        draw_caps $name $spec $y
    }

    # n-wells
    foreach entry $wells {
        lassign $entry net x0 y0 x1 y1
        fill nwell $x0 [expr {$y0 - 0.01}] $x1 [expr {$y1 + 0.01}]
    }

    # trunks
    select top cell
    lassign [box values] edge_left - edge_right -
    set edge_left [expr {$edge_left - 1.0}]
    set edge_right [expr {$edge_right + 1.0}]
    foreach entry $buses {
        dict lappend by_net [lindex $entry 0] $entry
    }
    set trunks {}
    dict for {side nets} $sides($name) {
        foreach net $nets {
            dict set placement $net $side
        }
    }
    set slot(left) 0
    set slot(right) 0
    foreach net [dict keys $by_net] {
        set bus_count [llength [lsort -unique [lmap entry [dict get $by_net $net] {lindex $entry 1}]]]
        if {$bus_count < 2} continue
        set side [expr {[dict exists $placement $net] ? [dict get $placement $net] : "left"}]
        set wanted [expr {$side eq "both" ? {left right} : $side}]
        foreach one $wanted {
            dict lappend trunks $net [list $one $slot($one)]
            incr slot($one)
        }
    }
    set trunk_x {}
    dict for {net places} $trunks {
        foreach place $places {
            lassign $place side index
            if {$side eq "left"} {
                set x [expr {$edge_left - ($index + 0.5) * $trunk_pitch}]
            } else {
                set x [expr {$edge_right + ($index + 0.5) * $trunk_pitch}]
            }
            dict lappend trunk_x $net $x
        }
    }

    # buses reach their trunks
    set extended {}
    foreach entry $buses {
        lassign $entry net y width x0 x1
        if {[dict exists $trunk_x $net]} {
            foreach x [dict get $trunk_x $net] {
                set x0 [expr {min($x0, $x - $trunk_width / 2.0)}]
                set x1 [expr {max($x1, $x + $trunk_width / 2.0)}]
            }
        }
        lappend extended [list $net $y $width $x0 $x1]
    }

    # drops from the capacitors to the nearest bus of their net
    foreach drop $drops {
        lassign $drop net x y toward
        set best ""
        set index 0
        foreach entry $extended {
            lassign $entry bus_net bus_y
            if {$bus_net eq $net && ($bus_y - $y) * $toward > 0} {
                if {$best eq "" || abs($bus_y - $y) < abs([lindex $extended $best 1] - $y)} {
                    set best $index
                }
            }
            incr index
        }
        if {$best eq ""} {
            error "no bus of $net for the capacitor at $x $y"
        }
        lassign [lindex $extended $best] - bus_y width x0 x1
        lset extended $best [list $net $bus_y $width [expr {min($x0, $x - 0.5)}] [expr {max($x1, $x + 0.5)}]]
        fill m4 [expr {$x - $drop_width / 2.0}] [expr {$y - $toward * 0.3}] [expr {$x + $drop_width / 2.0}] [expr {$bus_y + $toward * $width / 2.0}]
        via 3 $x $bus_y 0.3 [expr {$width - 0.1}]
    }

    foreach entry $extended {
        lassign $entry net y width x0 x1
        fill m3 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
    }
    dict for {net places} $trunk_x {
        set ys [lmap entry $extended {expr {[lindex $entry 0] eq $net ? [lindex $entry 1] : [continue]}}]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        foreach x $places {
            fill m4 [expr {$x - $trunk_width / 2.0}] [expr {$low - 0.3}] [expr {$x + $trunk_width / 2.0}] [expr {$high + 0.8}]
            foreach entry $extended {
                lassign $entry bus_net y width
                if {$bus_net eq $net} {
                    via 3 $x $y [expr {$trunk_width - 0.2}] [expr {$width - 0.1}]
                }
            }
        }
    }

    # port labels on a trunk, or on the net's only bus
    foreach port $ports($name) {
        if {[dict exists $trunk_x $port]} {
            set x [lindex [dict get $trunk_x $port] 0]
            set y [expr {[lindex [lsort -real [lmap entry $extended {expr {[lindex $entry 0] eq $port ? [lindex $entry 1] : [continue]}}]] end] + 0.5}]
            set layer m4
        } else {
            set entry [lsearch -inline -index 0 $extended $port]
            if {$entry eq ""} {
                error "port $port of $name is on no wire"
            }
            lassign $entry - y - x0 x1
            set x [expr {($x0 + $x1) / 2.0}]
            set layer m3
        }
        at $x $y $x $y
        label $port c $layer
        port make
    }
}

drc off
units microns
set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output

# a failed build must leave no gds behind, since make judges it by the files
if {[catch {
    foreach name {ota cmfb} {
        draw_cell $name
        load $name
        select top cell
        gds write $output/$name.gds
    }
}]} {
    puts stderr $errorInfo
    file delete $output/ota.gds $output/cmfb.gds
}
quit -noprompt
