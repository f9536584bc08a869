namespace eval colmem {
    # DEVICE GEOMETRY
    # Metal1 terminals of each generated device in internal units (5 nm) from
    # the lower-left corner of its FIXED_BBOX, read from the generator's own
    # output with topc 1 botc 0 viagl 100 guard 1: the guard's left side,
    # the gate contacts on top and the source and drain strips. A memory unit
    # is one quarter of the memory transistor's W 32; four fingers of W 10
    # make the cascode's W 40.
    variable kinds {
        nfet_narrow {type sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 size {316 336} guard {-23 5 23 331} gates {{129 211 187 257}} strips {{91 95 137 179} {179 95 225 179}}}
        pfet_narrow {type sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 size {316 430} guard {-23 5 23 425} gates {{129 304 187 350}} strips {{91 95 137 263} {179 95 225 263}}}
        pfet_wide {type sky130_fd_pr__pfet_01v8 w 1.68 l 0.15 nf 1 size {316 598} guard {-23 5 23 593} gates {{129 472 187 518}} strips {{91 95 137 431} {179 95 225 431}}}
        pfet_park {type sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 size {316 662} guard {-23 5 23 657} gates {{129 536 187 582}} strips {{91 95 137 495} {179 95 225 495}}}
        nfet_dump {type sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 size {316 452} guard {-23 5 23 447} gates {{129 327 187 373}} strips {{91 95 137 295} {179 95 225 295}}}
        nfet_long {type sky130_fd_pr__nfet_01v8 w 0.42 l 16 nf 1 size {3486 336} guard {-23 5 23 331} gates {{147 211 3339 257}} strips {{91 95 137 179} {3349 95 3395 179}}}
        memory_unit {type sky130_fd_pr__pfet_01v8_lvt w 8 l 4 nf 1 size {1086 1862} guard {-23 5 23 1857} gates {{147 1736 939 1782}} strips {{91 95 137 1695} {949 95 995 1695}}}
        cascode {type sky130_fd_pr__pfet_01v8_lvt w 10 l 1 nf 4 size {1260 2262} guard {-23 5 23 2257} gates {{147 2136 339 2182} {405 2136 597 2182} {663 2136 855 2182} {921 2136 1113 2182}} strips {{91 95 137 2095} {349 95 395 2095} {607 95 653 2095} {865 95 911 2095} {1123 95 1169 2095}}}
        park_diode {type sky130_fd_pr__pfet_01v8_lvt w 4 l 1 nf 1 size {486 1062} guard {-23 5 23 1057} gates {{147 936 339 982}} strips {{91 95 137 895} {349 95 395 895}}}
        lvt_nfet_switch {type sky130_fd_pr__nfet_01v8_lvt w 0.84 l 0.15 nf 1 size {316 420} guard {-23 5 23 415} gates {{129 295 187 341}} strips {{91 95 137 263} {179 95 225 263}}}
        lvt_pfet_switch {type sky130_fd_pr__pfet_01v8_lvt w 0.84 l 0.35 nf 1 size {356 430} guard {-23 5 23 425} gates {{147 304 209 350}} strips {{91 95 137 263} {219 95 265 263}}}
        lvt_nfet_half {type sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 size {316 336} guard {-23 5 23 331} gates {{129 211 187 257}} strips {{91 95 137 179} {179 95 225 179}}}
        lvt_pfet_half {type sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 size {356 346} guard {-23 5 23 341} gates {{147 220 209 266}} strips {{91 95 137 179} {219 95 265 179}}}
        lvt_nfet_input {type sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 size {316 652} guard {-23 5 23 647} gates {{129 527 187 573}} strips {{91 95 137 495} {179 95 225 495}}}
        lvt_pfet_input {type sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 size {356 662} guard {-23 5 23 657} gates {{147 536 209 582}} strips {{91 95 137 495} {219 95 265 495}}}
        lvt_nfet_output {type sky130_fd_pr__nfet_01v8_lvt w 6 l 0.15 nf 1 size {316 1452} guard {-23 5 23 1447} gates {{129 1327 187 1373}} strips {{91 95 137 1295} {179 95 225 1295}}}
        lvt_pfet_output {type sky130_fd_pr__pfet_01v8_lvt w 6 l 0.35 nf 1 size {356 1462} guard {-23 5 23 1457} gates {{147 1336 209 1382}} strips {{91 95 137 1295} {219 95 265 1295}}}
    }

    # MIM geometry from the lower-left corner of its FIXED_BBOX at w 13.5 l 13.5
    variable cap_plate {0 0 3072 2780}
    
    # COLUMN DEVICES
    # name kind drain gate source bulk, rows from the bottom; a row of nfets
    # only packs closer, a row with wells keeps them 1.27 um apart
    variable column_rows {
        {100 {
            {xismpn nfet_narrow smpb smp vss vss} {xismpdn nfet_narrow smpdb smpd vss vss}
            {xiexn nfet_narrow exb ex vss vss} {xonn1 nfet_narrow on smpd vss vss}
            {xonn2 nfet_narrow on ex vss vss} {xonin nfet_narrow onb on vss vss}
            {xdmn1 nfet_narrow dump smpd vss vss} {xdmn2 nfet_narrow dump exb vss vss}
            {xclr nfet_narrow out dump vss vss} {xgn lvt_nfet_switch g smp m vss}
            {xgdn lvt_nfet_half g smpb g vss} {xmn lvt_nfet_switch m smp n vss}
            {xkn lvt_nfet_half m smpb col vss} {xin lvt_nfet_input n smpd col vss}
            {xon lvt_nfet_output n on out vss} {xdump nfet_dump n dump vss vss}}}
        {100 {
            {xpkl1 nfet_long col smpdb pkl vss} {xpkl2 nfet_long pkl smpdb vss vss}}}
        {380 {
            {xismpp pfet_narrow smpb smp vdd vdd} {xismpdp pfet_narrow smpdb smpd vdd vdd}
            {xiexp pfet_narrow exb ex vdd vdd} {xonip pfet_narrow onb on vdd vdd}
            {xonp1 pfet_wide onm smpd vdd vdd} {xonp2 pfet_wide on ex onm vdd}
            {xdmp1 pfet_wide dumpm smpd vdd vdd} {xdmp2 pfet_wide dump exb dumpm vdd}
            {xpks pfet_park pk smpd vdd vdd} {xpkd park_diode col col pk vdd}}}
        {380 {
            {xgp lvt_pfet_switch g smpb m g} {xgdp lvt_pfet_half g smp g g}
            {xmp lvt_pfet_switch m smpb n m} {xkp lvt_pfet_half m smp col m}
            {xip lvt_pfet_input n smpdb col m} {xop lvt_pfet_output n onb out n}
            {xc cascode n vcp s vdd}}}
    }
    variable shared {smp smpd vcp vdd vss}
    variable ports {col out ex}
    # trunk order in each column, the ones that climb to the array first
    variable trunk_order {s g vdd vcp smp smpd vss col out ex smpb smpdb exb on onb onm dump dumpm m n pk pkl}

    variable tracks {}
    variable trunks {}
    variable spans {}
}

# PAINT
proc colmem::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc colmem::via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc colmem::device {kind name x y} {
    variable kinds
    set k [dict get $kinds $kind]
    box $x $y $x $y
    magic::gencell sky130::[dict get $k type] $name w [dict get $k w] l [dict get $k l] \
        nf [dict get $k nf] topc 1 botc 0 viagl 100 guard 1
}

# ROWS AND CHANNELS
# A row returns its terminals as {net x y layer}: guard, sources and drains
# reach down to the channel below, gates up to the channel above.
proc colmem::row {devices x y gap suffix} {
    variable kinds
    set lower {}
    set upper {}
    set top $y
    foreach dev $devices {
        lassign $dev name kind d g s b
        set k [dict get $kinds $kind]
        device $kind $name$suffix $x $y
        lassign [dict get $k size] w h
        lassign [dict get $k guard] x1 y1 x2 y2
        lappend lower [list $b [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y1}] metal1]
        set i 0
        foreach strip [dict get $k strips] {
            lassign $strip x1 y1 x2 y2
            lappend lower [list [expr {$i % 2 ? $d : $s}] [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y1}] metal1]
            incr i
        }
        foreach pad [dict get $k gates] {
            lassign $pad x1 y1 x2 y2
            lappend upper [list $g [expr {$x + ($x1 + $x2) / 2}] [expr {$y + $y2}] metal1]
        }
        set top [expr {max($top, $y + $h)}]
        set x [expr {$x + $w + $gap}]
    }
    return [list $lower $upper $top [expr {$x - $gap}]]
}

proc colmem::row_nets {devices} {
    set lower {}
    set upper {}
    foreach dev $devices {
        lassign $dev name kind d g s b
        foreach net [list $b $s $d] {
            if {$net ni $lower} { lappend lower $net }
        }
        if {$g ni $upper} { lappend upper $g }
    }
    return [list [llength $lower] [llength $upper]]
}

proc colmem::depth {count offset} {
    return [expr {$offset + 100 * ($count - 1) + 32}]
}

# A terminal's stub runs straight to its net's track: metal1 with via1,
# metal3 with via2, or metal4 with via3 onto a metal3 pad and via2.
proc colmem::stub {layer x yend ty dir} {
    set ya [expr {$yend - $dir * 20}]
    switch $layer {
        metal1 {
            set yb [expr {$ty + $dir * 36}]
            rect metal1 [expr {$x - 26}] [expr {min($ya, $yb)}] [expr {$x + 26}] [expr {max($ya, $yb)}]
            via via1 $x $ty 26
        }
        metal3 {
            set yb [expr {$ty + $dir * 40}]
            rect metal3 [expr {$x - 60}] [expr {min($ya, $yb)}] [expr {$x + 60}] [expr {max($ya, $yb)}]
            via via2 $x $ty 28
        }
        metal4 {
            rect metal4 [expr {$x - 60}] [expr {$ty + 80}] [expr {$x + 60}] $ya
            rect via3 [expr {$x - 32}] [expr {$ty + 88}] [expr {$x + 32}] [expr {$ty + 152}]
            rect metal3 [expr {$x - 60}] [expr {$ty - 40}] [expr {$x + 60}] [expr {$ty + 170}]
            via via2 $x $ty 28
        }
    }
}

# One metal2 track a net, in order of first appearance, so that copies of
# one column get the same tracks.
proc colmem::channel {terms edge dir offset {owner {}}} {
    variable tracks
    set nets {}
    foreach t $terms {
        set net [lindex $t 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set i 0
    foreach net $nets {
        set ty [expr {$edge + $dir * ($offset + 100 * $i)}]
        set xs {}
        foreach t $terms {
            lassign $t tnet x yend layer
            if {$tnet ne $net} continue
            lappend xs $x
            stub $layer $x $yend $ty $dir
        }
        lappend tracks [list $net $ty $xs $owner]
        incr i
    }
}

# TRUNKS
proc colmem::trunk {net x} {
    variable trunks
    dict lappend trunks $net $x
}

proc colmem::attach {net x y} {
    variable spans
    set key [list $net $x]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] lo hi
        dict set spans $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set spans $key [list $y $y]
    }
}

# Each track runs to the nearest trunk of its net (its own column's when it
# has an owner) and drops a via2 there; trunks span what they reach.
proc colmem::route {} {
    variable tracks
    variable trunks
    variable spans
    foreach track $tracks {
        lassign $track net ty xs owner
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        set choices {}
        if {[dict exists $trunks $net]} {
            set choices [dict get $trunks $net]
            if {$owner ne ""} { set choices [list [dict get $owner $net]] }
        }
        if {[llength $choices] > 0} {
            set best {}
            foreach tx $choices {
                set cost [expr {$tx < $lo ? $lo - $tx : ($tx > $hi ? $tx - $hi : 0)}]
                if {$best eq "" || $cost < [lindex $best 1]} { set best [list $tx $cost] }
            }
            set tx [lindex $best 0]
            set lo [expr {min($lo, $tx)}]
            set hi [expr {max($hi, $tx)}]
            via via2 $tx $ty 28
            attach $net $tx $ty
        }
        rect metal2 [expr {$lo - 46}] [expr {$ty - 32}] [expr {$hi + 46}] [expr {$ty + 32}]
    }
    dict for {key span} $spans {
        lassign $key net x
        lassign $span lo hi
        rect metal3 [expr {$x - 36}] [expr {$lo - 40}] [expr {$x + 36}] [expr {$hi + 40}]
    }
}

# COLUMN
# One column's switches, logic, park and cascode, with its trunks on the
# right. The same proc draws all four columns, translated.
proc colmem::column {k x y} {
    variable column_rows
    variable shared
    variable ports
    variable trunk_order
    variable tracks
    set rename {}
    foreach net $trunk_order {
        if {$net in $shared} {
            dict set rename $net $net
        } elseif {$net in $ports} {
            dict set rename $net $net$k
        } else {
            dict set rename $net ${net}_$k
        }
    }
    set first [llength $tracks]
    set right $x
    set rows {}
    foreach row $column_rows {
        lassign $row gap devices
        set named {}
        foreach dev $devices {
            lassign $dev name kind d g s b
            lappend named [list $name $kind [dict get $rename $d] [dict get $rename $g] \
                [dict get $rename $s] [dict get $rename $b]]
        }
        lassign [row_nets $named] nlower nupper
        set y0 [expr {$y + [depth $nlower 150]}]
        lassign [row $named $x $y0 $gap _$k] lower upper top end
        lappend rows [list $lower $y0 $upper $top]
        set right [expr {max($right, $end)}]
        set y [expr {$top + [depth $nupper 150] + 120}]
    }
    set owner {}
    set tx [expr {$right + 300}]
    foreach net $trunk_order {
        dict set owner [dict get $rename $net] $tx
        incr tx 140
    }
    foreach r $rows {
        lassign $r lower y0 upper top
        channel $lower $y0 -1 150 $owner
        channel $upper $top 1 150 $owner
    }
    # trunks for nets that leave a channel
    set count {}
    foreach track [lrange $tracks $first end] {
        dict incr count [lindex $track 0]
    }
    set used {}
    foreach net $trunk_order {
        set name [dict get $rename $net]
        if {$net in $shared || $net in $ports || $net in {s g} ||
            ([dict exists $count $name] && [dict get $count $name] > 1)} {
            trunk $name [dict get $owner $name]
            lappend used $net [dict get $owner $name]
        }
    }
    return [list $used [expr {$tx + 300}] $y]
}

# MEMORY ARRAY
# Sixteen W 8 units in a 4 x 4 common centroid, each column's four units
# point-symmetric about the centre, inside a ring of dummies on vdd.
proc colmem::array {x y suffix} {
    set pattern {
        {0 1 2 3}
        {2 3 0 1}
        {1 0 3 2}
        {3 2 1 0}
    }
    set pitch [expr {1086 + 380}]
    set base $y
    set centres {}
    for {set r 0} {$r < 6} {incr r} {
        set devices {}
        for {set c 0} {$c < 6} {incr c} {
            if {$r == 0 || $r == 5 || $c == 0 || $c == 5} {
                lappend devices [list xmd_${r}_$c memory_unit vdd vdd vdd vdd]
            } else {
                set k [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
                lappend devices [list xm_${r}_$c memory_unit s_$k g_$k vdd vdd]
            }
        }
        set y0 [expr {$y + [depth 5 150]}]
        lassign [row $devices $x $y0 380 $suffix] lower upper top end
        channel $lower $y0 -1 150
        channel $upper $top 1 150
        set y [expr {$top + [depth 5 150] + 120}]
    }
    return $y
}

# HOLD CAPACITORS
# Top plate to its track through metal4, via3 and a metal3 pad; the pad keeps
# 1.34 um from the MIM (capm.11). Bottom plate to vdd through a metal3 tab.
proc colmem::caps {xs y nets} {
    variable cap_plate
    set terms {}
    foreach cx $xs net $nets {
        box $cx $y $cx $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xch_$net w 13.5 l 13.5
        lappend terms [list $net [expr {$cx + 300}] [expr {$y + 300}] metal4]
        lappend terms [list vdd [expr {$cx + 2800}] $y metal3]
    }
    channel $terms $y -1 500
    return [expr {$y + [lindex $cap_plate 3]}]
}

# A trunk that climbs past a capacitor keeps 2 um from its plate, clear of
# the 1.34 um that capm.11 asks from the MIM.
proc colmem::clear {x1 x2 used} {
    foreach x $used {
        if {$x + 36 > $x1 - 400 && $x - 36 < $x2 + 400} { return 0 }
    }
    return 1
}

# TOP
proc draw_memories {x y} {
    set colmem::tracks {}
    set colmem::trunks {}
    set colmem::spans {}
    set previous [cellname list self]
    # created in memory, so that a stale rank_core_mem.mag is never read
    cellname create rank_core_mem
    load rank_core_mem
    set units [lindex [units] 0]
    set snap [snap]
    units internal
    snap internal
    set ox [expr {round($x * 200)}]
    set oy [expr {round($y * 200)}]

    # columns above the vss rail and the shared lines
    set buses {smp 550 smpd 650 vcp 750}
    set cx $ox
    set up {}
    set top 0
    for {set k 0} {$k < 4} {incr k} {
        lassign [colmem::column $k $cx [expr {$oy + 900}]] used cx ytop
        set top [expr {max($top, $ytop)}]
        foreach {net tx} $used {
            lappend climb($k) $net $tx
            if {$net in {s g vdd}} { lappend up $tx }
        }
    }
    set width [expr {$cx - $ox}]
    set centre [expr {$ox + $width / 2}]

    # array and capacitors about one centre
    set array_width [expr {6 * 1466 - 380}]
    set lower_caps [expr {$top + 400 + [colmem::depth 3 500]}]
    set array_bottom [expr {$lower_caps + 2780 + 1100}]
    set array_top [colmem::array [expr {$centre - $array_width / 2}] $array_bottom ""]
    set middle [expr {($array_bottom + $array_top - 120) / 2}]
    set upper_caps [expr {2 * $middle - $lower_caps - 2780}]
    set offset 1600
    while {![colmem::clear [expr {$centre - $offset - 1390}] [expr {$centre - $offset + 1682}] $up] ||
           ![colmem::clear [expr {$centre + $offset - 1390}] [expr {$centre + $offset + 1682}] $up]} {
        incr offset 20
    }
    set left [expr {$centre - $offset - 1390}]
    set right [expr {$centre + $offset - 1390}]
    colmem::caps [list $left $right] $lower_caps {g_0 g_1}
    set cap_top [colmem::caps [list $left $right] $upper_caps {g_2 g_3}]

    # rails and trunks
    set rail_top [expr {$cap_top + 800}]
    colmem::rect metal2 $ox $oy [expr {$ox + $width}] [expr {$oy + 400}]
    colmem::rect metal2 $ox [expr {$rail_top - 400}] [expr {$ox + $width}] $rail_top
    foreach {net level} $buses {
        colmem::rect metal2 $ox [expr {$oy + $level - 32}] [expr {$ox + $width}] [expr {$oy + $level + 32}]
    }
    for {set k 0} {$k < 4} {incr k} {
        foreach {net tx} $climb($k) {
            switch -- $net {
                vss {
                    colmem::attach vss $tx [expr {$oy + 200}]
                    colmem::via via2 $tx [expr {$oy + 200}] 28
                }
                vdd {
                    colmem::attach vdd $tx [expr {$rail_top - 200}]
                    colmem::via via2 $tx [expr {$rail_top - 200}] 28
                }
                smp - smpd - vcp {
                    set level [expr {$oy + [dict get $buses $net]}]
                    colmem::attach $net $tx $level
                    colmem::via via2 $tx $level 28
                }
                col - out - ex {
                    colmem::attach $net$k $tx [expr {$oy + 40}]
                }
            }
        }
    }
    colmem::route

    # ports
    for {set k 0} {$k < 4} {incr k} {
        foreach {net tx} $climb($k) {
            if {$net in {col out ex}} {
                box [expr {$tx - 36}] $oy [expr {$tx + 36}] [expr {$oy + 80}]
                label $net$k FreeSans 0.1 0 0 0 c metal3
                port make
            }
        }
    }
    foreach {net level} $buses {
        box [expr {$ox + 40}] [expr {$oy + $level - 32}] [expr {$ox + 120}] [expr {$oy + $level + 32}]
        label $net FreeSans 0.1 0 0 0 c metal2
        port make
    }
    box [expr {$ox + 40}] [expr {$oy + 40}] [expr {$ox + 360}] [expr {$oy + 360}]
    label vss FreeSans 0.1 0 0 0 c metal2
    port make
    box [expr {$ox + 40}] [expr {$rail_top - 360}] [expr {$ox + 360}] [expr {$rail_top - 40}]
    label vdd FreeSans 0.1 0 0 0 c metal2
    port make
    units $units
    snap $snap
    if {$previous ne "" && $previous ne "(UNNAMED)" && $previous ne "rank_core_mem"} {
        load $previous
    }
}
