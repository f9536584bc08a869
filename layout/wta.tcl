# Coordinates are Magic internal units of 5 nm (snap internal).

namespace eval wta {
    variable x0 0
    variable y0 0
    # The r trunks stand left of the input trunks, so that no input track crosses them.
    variable nets {vss vdd vcg vcs vbn vcn r0 r1 r2 r3 r4 r5 r6 r7 in0 in1 in2 in3 iwout iwa iwr \
        win0 win1 win2 win3 floor fgate d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 y0 y1 y2 y3 vcc ya}
    variable ports {in0 in1 in2 in3 iwout iwa iwr win0 win1 win2 win3 vcg vcs vbn vcn vdd vss}
    variable inputs {in0 in1 in2 in3}
    variable drains {d0 d1 d2 d3 d4 d5 d6 d7}
    # vss on both sides, on trunks and tracks. Drains are shielded too: a cascode
    # passes charge coupled onto its drain straight to its input, so a losing
    # neighbour's falling drain would hold back the column beside it in a near tie.
    variable shielded [concat $inputs $drains]
    variable matched {r0 r1 r2 r3 r4 r5 r6 r7}  ;# tracks of one length in every band
    variable trunk_gap 400  ;# centre to centre beside an input trunk, for less load
    variable track_gap 200  ;# beside an input track; deeper bands lengthen gate stubs side by side
    variable tracks {}
    variable vias {}
    variable right 0
    variable count 0
}

# PAINT
proc wta::area {x1 y1 x2 y2} {
    variable x0
    variable y0
    box [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
}

proc wta::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc wta::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts, painted after all metal
proc wta::via {kind x y} {
    variable vias
    lappend vias [list $kind $x $y]
}

proc wta::paint_vias {} {
    variable vias
    foreach v $vias {
        lassign $v kind x y
        switch $kind {
            mcon { square metal1 $x $y 29; square mcon $x $y 17 }
            via1 { square metal1 $x $y 38; square metal2 $x $y 38; square via1 $x $y 26 }
            via2 { square metal2 $x $y 45; square metal3 $x $y 45; square via2 $x $y 28 }
            via3 { square metal3 $x $y 50; square metal4 $x $y 50; square via3 $x $y 32 }
        }
    }
}

# SHIELDS
# A shield is a vss trunk or track beside a shielded net, one on each side.
proc wta::guard {nets} {
    variable shielded
    set out {}
    foreach net $nets {
        if {$net in $shielded} {
            if {[lindex $out end] ne "shield"} { lappend out shield }
            lappend out $net shield
        } else {
            lappend out $net
        }
    }
    return $out
}

# track or trunk offsets along a guarded list, 1 um apart and further
# beside an input
proc wta::offsets {entries gap} {
    variable inputs
    set offset 0
    set previous ""
    set result {}
    foreach net $entries {
        if {$previous ne ""} {
            if {$net in $inputs || $previous in $inputs} {
                incr offset $gap
            } else {
                incr offset 200
            }
        }
        lappend result $offset
        set previous $net
    }
    return $result
}

proc wta::slots {} {
    variable nets
    set slots {}
    set entries [guard $nets]
    foreach net $entries offset [offsets $entries $wta::trunk_gap] {
        lappend slots $net [expr {200 + $offset}]
    }
    return $slots
}

proc wta::trunk_x {net} {
    return [dict get [slots] $net]
}

# every shield trunk, or only those beside the given nets
proc wta::shield_x {{beside {}}} {
    set slots [slots]
    set xs {}
    for {set k 0} {$k < [llength $slots]} {incr k 2} {
        if {[lindex $slots $k] ne "shield"} continue
        set near [list [lindex $slots [expr {$k - 2}]] [lindex $slots [expr {$k + 2}]]]
        if {$beside eq "" || [lindex $near 0] in $beside || [lindex $near 1] in $beside} {
            lappend xs [lindex $slots [expr {$k + 1}]]
        }
    }
    return $xs
}

# kit device by its fixed box's lower-left corner
proc wta::place {dev params x y} {
    variable count
    variable right
    set name wta_device[incr count]
    # gencell edits the selected device, if any, in place of making one
    select clear
    area $x $y $x $y
    magic::gencell sky130::$dev $name {*}$params
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fxl fyl fxh fyh
    set right [expr {max($right, $x + $fxh - $fxl)}]
    return [list $fxl $fyl $fxh $fyh]
}

# DEVICES
# A segment is one kit device of two-finger units (source, drain, source) that
# share their source strips. Each unit is {gate drain}.
proc wta::segment {dev w l source bulk units x y} {
    set nf [expr {2 * [llength $units]}]
    lassign [place $dev [list w $w l $l nf $nf guard 1 topc 0 botc 1] $x $y] fxl fyl fxh fyh
    set ox [expr {$x - $fxl}]
    set oy [expr {$y - $fyl}]
    # strip and gate pad offsets read from generated cells
    switch $dev {
        sky130_fd_pr__nfet_01v8     { set top_gap 95;  set pad_gap 32 }
        sky130_fd_pr__nfet_03v3_nvt { set top_gap 131; set pad_gap 32 }
        sky130_fd_pr__pfet_01v8_lvt { set top_gap 95;  set pad_gap 41 }
    }
    set pitch [expr {round($l * 200) + 58}]
    set strip_top [expr {$oy + $fyh - $top_gap}]
    set strip_bottom [expr {$strip_top - round($w * 200)}]
    set strip_mid [expr {($strip_top + $strip_bottom) / 2}]
    set pad_top [expr {$strip_bottom - $pad_gap}]
    set up {}
    set down {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$ox + ($k - $nf / 2) * $pitch}]
        if {$k % 2 == 0} {
            set net $source
        } else {
            set net [lindex $units [expr {$k / 2}] 1]
        }
        lappend up [list $cx $strip_mid $net]
    }
    # unit gate pads joined, taken down under the drain
    for {set u 0} {$u < [llength $units]} {incr u} {
        set cx [expr {$ox + (2 * $u + 1 - $nf / 2) * $pitch}]
        rect metal1 [expr {$cx - $pitch + 33}] [expr {$pad_top - 46}] \
            [expr {$cx + $pitch - 33}] $pad_top
        lappend down [list $cx [expr {$pad_top - 23}] [lindex $units $u 0]]
    }
    # guard ring tied on its left side
    set gx [expr {$ox + $fxl}]
    via mcon $gx $oy
    lappend up [list $gx $oy $bulk]
    return [list $up $down [expr {$oy + $fyh}] [expr {$ox + $fxh}]]
}

# TRACKS
# one metal2 track a net, stubs on metal1 or metal3
proc wta::band {requests nets base direction layer} {
    variable tracks
    variable shielded
    if {$layer eq "metal1"} {
        set kind via1
        set half 23
    } else {
        set kind via2
        set half 50
    }
    # shielded tracks nearest the devices, so that their stubs run only a
    # short way beside other nets' stubs
    set made {}
    set first {}
    set rest {}
    foreach net $nets {
        if {$net in $shielded} { lappend first $net } else { lappend rest $net }
    }
    set entries [guard [concat $first $rest]]
    set offsets [offsets $entries $wta::track_gap]
    foreach net $entries offset $offsets {
        set ty [expr {$base + $direction * (150 + $offset)}]
        set xmax 0
        foreach r $requests {
            lassign $r rx ry rnet
            if {$rnet ne $net} continue
            rect $layer [expr {$rx - $half}] [expr {min($ry, $ty)}] \
                [expr {$rx + $half}] [expr {max($ry, $ty)}]
            via $kind $rx $ty
            set xmax [expr {max($xmax, $rx + 50)}]
        }
        lappend made [list $net $ty $xmax]
    }
    # shielded tracks of one length, matched tracks of another, each shield
    # as long as its neighbours
    foreach group [list $shielded $wta::matched] {
        set reach 0
        foreach t $made {
            lassign $t net ty xmax
            if {$net in $group} { set reach [expr {max($reach, $xmax - [trunk_x $net])}] }
        }
        for {set k 0} {$k < [llength $made]} {incr k} {
            lassign [lindex $made $k] net ty xmax
            if {$net in $group} {
                lset made $k 2 [expr {[trunk_x $net] + $reach}]
            }
        }
    }
    for {set k 0} {$k < [llength $made]} {incr k} {
        lassign [lindex $made $k] net ty xmax
        if {$net eq "shield"} {
            foreach n [list [expr {$k - 1}] [expr {$k + 1}]] {
                if {$n >= 0 && $n < [llength $made]} {
                    set xmax [expr {max($xmax, [lindex $made $n 2])}]
                }
            }
            lset made $k 2 $xmax
        }
    }
    lappend tracks {*}$made
    return [expr {$base + $direction * ([lindex $offsets end] + 300)}]
}

proc wta::nets_of {requests} {
    set nets {}
    foreach r $requests {
        if {[lindex $r 2] ni $nets} { lappend nets [lindex $r 2] }
    }
    return $nets
}

# ROWS
# gate tracks, segments, strip tracks
# the strip tracks follow order where one is given
proc wta::row {segments x y {order {}}} {
    set gates {}
    foreach seg $segments {
        foreach unit [lindex $seg 5] {
            if {[lindex $unit 0] ni $gates} { lappend gates [lindex $unit 0] }
        }
    }
    set device_y [expr {$y + [lindex [offsets [guard $gates] $wta::track_gap] end] + 500}]
    set up {}
    set down {}
    set top $device_y
    foreach seg $segments {
        lassign $seg dev w l source bulk units
        lassign [segment $dev $w $l $source $bulk $units $x $device_y] u d t r
        lappend up {*}$u
        lappend down {*}$d
        set top [expr {max($top, $t)}]
        set x [expr {$r + 400}]
    }
    band $down $gates [expr {$device_y - 100}] -1 metal1
    if {$order eq ""} { set order [nets_of $up] }
    return [band $up $order [expr {$top + 100}] 1 metal1]
}

# CAPACITORS
# Top plates reach metal3 through metal4 and a via3 2 um above the bottom
# plate, clear of the plate's spacing to unrelated metal3.
proc wta::mim_side {} {
    set handle [open cells/wta.spice]
    set text [read $handle]
    close $handle
    if {![regexp -line {^xq0 \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=([0-9.]+) l=([0-9.]+)} $text -> w l] || $w != $l} {
        error "cells/wta.spice has no square winner-node capacitor xq0"
    }
    return $w
}

# The side is read from the schematic, so the two can't disagree.
proc wta::capacitors {top_nets x y} {
    set side [wta::mim_side]
    set half [expr {round($side * 100)}]
    # the bottom plate reaches 186 past the top plate, beyond the fixed box
    set reach [expr {$half + 186}]
    set edge [expr {$half + 40}]
    set up {}
    set down {}
    set plate_y [expr {$y + 450}]
    foreach net $top_nets {
        lassign [place sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] $x $plate_y] fxl fyl
        set ox [expr {$x - $fxl}]
        set oy [expr {$plate_y - $fyl}]
        set plate_x [expr {$ox - 146}]
        set via_y [expr {$oy + $edge + 400}]
        rect metal4 [expr {$plate_x - 50}] [expr {$oy + $half - 200}] [expr {$plate_x + 50}] $via_y
        via via3 $plate_x $via_y
        lappend up [list $plate_x $via_y $net]
        lappend down [list $ox [expr {$oy - $edge}] vss]
        set x [expr {$ox + 2 * $reach + 600 + $fxl}]
    }
    set wta::right [expr {max($wta::right, $ox + $reach)}]
    band $down {vss} [expr {$plate_y - 100}] -1 metal3
    return [band $up $top_nets [expr {$plate_y + 2 * $edge + 500}] 1 metal3]
}

# TRUNKS AND RAILS
proc wta::trunks {top} {
    variable tracks
    variable nets
    variable ports
    variable inputs
    variable drains
    variable right
    set rail 600
    set height [expr {$top + 300 + $rail}]
    rect metal2 0 0 $right $rail
    rect metal2 0 [expr {$height - $rail}] $right $height
    # input trunks all start at the lowest input track, drain trunks at the lowest drain track
    set start {}
    foreach group {inputs drains} {
        set low {}
        foreach t $tracks {
            lassign $t tnet ty
            if {$tnet in [set $group] && ($low eq "" || $ty < $low)} { set low $ty }
        }
        dict set start $group $low
    }
    foreach net $nets {
        set tx [trunk_x $net]
        set low {}
        set high {}
        foreach t $tracks {
            lassign $t tnet ty xmax
            if {$tnet ne $net} continue
            rect metal2 [expr {$tx - 45}] [expr {$ty - 50}] $xmax [expr {$ty + 50}]
            via via2 $tx $ty
            if {$low eq "" || $ty < $low} { set low $ty }
            if {$high eq "" || $ty > $high} { set high $ty }
        }
        if {$net eq "vss"} {
            set low 100
            foreach ry {150 450} { via via2 $tx $ry }
        }
        if {$net eq "vdd"} {
            foreach ry {150 450} { via via2 $tx [expr {$height - $ry}] }
        }
        foreach group {inputs drains} {
            if {$net in [set $group]} { set low [dict get $start $group] }
        }
        if {$net in $ports} { set high [expr {$height - 100}] }
        rect metal3 [expr {$tx - 50}] [expr {$low - 50}] [expr {$tx + 50}] [expr {$high + 50}]
    }
    # shield trunks from the vss rail to the top edge, tied to every shield track
    set shields [shield_x]
    foreach t $tracks {
        lassign $t tnet ty xmax
        if {$tnet ne "shield"} continue
        rect metal2 [expr {[lindex $shields 0] - 45}] [expr {$ty - 50}] $xmax [expr {$ty + 50}]
        foreach sx $shields {
            if {$sx < $xmax} { via via2 $sx $ty }
        }
    }
    foreach sx $shields {
        foreach ry {150 450} { via via2 $sx $ry }
        rect metal3 [expr {$sx - 50}] 50 [expr {$sx + 50}] [expr {$height - 50}]
    }
    return $height
}

# PORTS
# signals at the top edge, supplies on the rails
proc wta::label_ports {height} {
    variable ports
    foreach net $ports {
        switch $net {
            vss { area 100 100 500 500; set layer metal2 }
            vdd { area 100 [expr {$height - 500}] 500 [expr {$height - 100}]; set layer metal2 }
            default {
                set tx [trunk_x $net]
                area [expr {$tx - 50}] [expr {$height - 100}] [expr {$tx + 50}] $height
                set layer metal3
            }
        }
        label $net FreeSans 0.1 0 0 0 c $layer
        port make
    }
}

# COMMON CENTROID
# The right half of row r is the left half of the row opposite it about the
# array centre, reversed, so every device's units are symmetric about that centre.
proc wta::centroid {halves} {
    set rows {}
    set n [llength $halves]
    for {set r 0} {$r < $n} {incr r} {
        lappend rows [concat [lindex $halves $r] [lreverse [lindex $halves [expr {$n - 1 - $r}]]]]
    }
    return $rows
}

proc draw_wta {x y} {
    set snap_mode [snap list]
    snap internal
    # made in memory first, so that no .mag of the same name is read
    cellname create rank_core_wta
    load rank_core_wta
    set wta::x0 [expr {round($x * 200)}]
    set wta::y0 [expr {round($y * 200)}]
    set wta::tracks {}
    set wta::vias {}
    set wta::right 0
    set wta::count 0
    set left [expr {[lindex [wta::slots] end] + 800}]
    set nmos sky130_fd_pr__nfet_01v8
    set native sky130_fd_pr__nfet_03v3_nvt
    set pmos sky130_fd_pr__pfet_01v8_lvt
    set dummy {vss vss}

    # DEGENERATION
    # One row of W 4 L 4 devices on a shared vss source, a dummy at each end.
    # Its band and the array's hold vss and then the sources in the same order,
    # so every r trunk has one length and r0 has a neighbour below as the others do.
    set units [list $dummy]
    foreach i {0 1 2 3 4 5 6 7} { lappend units [list vdd r$i] }
    lappend units $dummy
    set sources {r0 r1 r2 r3 r4 r5 r6 r7}
    set top [wta::row [list [list $nmos 2 4 vss vss $units]] $left 800 [concat vss $sources]]

    # INPUT TRANSISTORS, FLOOR AND WINNER COPIES
    # units of W 4 L 2, four a device, two rows with a dummy at each end. Each
    # device has its own source, so every unit is a segment of its own.
    set order [concat vss $sources {d0 d1 d2 d3 d4 d5 d6 d7}]
    foreach units [wta::centroid {{0 1 2 3 4 5 6 7} {7 6 5 4 3 2 1 0}}] {
        set segments [list [list $nmos 2 2 vss vss [list $dummy]]]
        foreach i $units {
            lappend segments [list $nmos 2 2 r$i vss [list [list vcg d$i]]]
        }
        lappend segments [list $nmos 2 2 vss vss [list $dummy]]
        set top [wta::row $segments $left [expr {$top + 300}] $order]
    }

    # CASCODES, TAIL AND FLOOR BIAS
    set segments {}
    foreach drain {in0 in1 in2 in3 floor iwout iwa iwr} i {0 1 2 3 4 5 6 7} {
        lappend segments [list $nmos 8 1 d$i vss [list [list vcn $drain]]]
    }
    lappend segments [list $nmos 10 2 vss vss {{vbn vcs} {vbn vcs}}]
    lappend segments [list $nmos 1 10 vss vss {{vbn fgate}}]
    lappend segments [list $nmos 1 2 vss vss {{vbn vcc}}]
    set top [wta::row $segments $left [expr {$top + 300}]]

    # FOLLOWERS
    # units of W 12, four a device; the sources are vcs, so the dummies stand apart
    set gates {in0 in1 in2 in3 floor}
    set drains {s0 s1 s2 s3 vdd}
    foreach order [wta::centroid {{0 1 2 3 4} {4 3 2 1 0}}] {
        set units {}
        foreach i $order { lappend units [list [lindex $gates $i] [lindex $drains $i]] }
        set segments [list [list $native 6 0.55 vss vss [list $dummy]]]
        lappend segments [list $native 6 0.55 vcs vss $units]
        lappend segments [list $native 6 0.55 vss vss [list $dummy]]
        set top [wta::row $segments $left [expr {$top + 300}]]
    }

    # FOLLOWER SENSE AND COPIES
    # units of W 5: a diode has sixteen and its copy two, for the 1:8 scale
    set halves {}
    for {set r 0} {$r < 4} {incr r} {
        set half {}
        foreach k {0 copy 1 2 3 3 2 1 0} {
            if {$k eq "copy"} {
                lappend half [list s$r y$r]
            } else {
                set i [expr {($r + $k) % 4}]
                lappend half [list s$i s$i]
            }
        }
        lappend halves $half
    }
    set pdummy {vdd vdd}
    foreach units [wta::centroid $halves] r {0 1 2 3} {
        set segments [list [list $pmos 2.5 0.5 vdd vdd [concat [list $pdummy] $units [list $pdummy]]]]
        if {$r == 3} {
            lappend segments [list $pmos 1 2 vdd vdd {{fgate fgate} {fgate fgate} {fgate floor}}]
        }
        set top [wta::row $segments $left [expr {$top + 300}]]
    }

    # COPY CASCODES AND REPLICA
    # units of W 5, two a device, mirrored about the replica cascode; each copy
    # cascode has its own source, so each of its units is a segment of its own
    set segments [list [list $pmos 2.5 0.5 vdd vdd [list $pdummy {ya ya}]]]
    foreach i {0 1 2 3} {
        lappend segments [list $pmos 2.5 0.5 y$i vdd [list [list vcc win$i]]]
    }
    lappend segments [list $pmos 2.5 0.5 ya vdd {{vcc vcc} {vcc vcc}}]
    foreach i {3 2 1 0} {
        lappend segments [list $pmos 2.5 0.5 y$i vdd [list [list vcc win$i]]]
    }
    lappend segments [list $pmos 2.5 0.5 vdd vdd [list {ya ya} $pdummy]]
    set top [wta::row $segments $left [expr {$top + 300}]]

    # WINNER NODE CAPACITORS
    set top [wta::capacitors {in0 in1 in2 in3 floor} $left [expr {$top + 300}]]

    set height [wta::trunks $top]
    wta::paint_vias
    wta::label_ports $height
    select clear
    snap $snap_mode
}
