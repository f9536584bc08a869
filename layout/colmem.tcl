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
            {xclr nfet_narrow out dump vss vss} {xgdn lvt_nfet_half g smpb g vss}
            {xgn lvt_nfet_switch m smp g vss} {xmn lvt_nfet_switch m smp n vss}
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
            {xgdp lvt_pfet_half g smp g g} {xgp lvt_pfet_switch m smpb g g}
            {xmp lvt_pfet_switch m smpb n m} {xkp lvt_pfet_half m smp col m}
            {xip lvt_pfet_input n smpdb col m} {xop lvt_pfet_output n onb out n}
            {xc cascode n vcp s vdd}}}
    }
    variable shared {smp smpd vcp vdd vss}
    variable ports {col out ex}
    # trunk order in each column, the ones that climb to the array first
    variable trunk_order {s g vdd vcp smp smpd vss col out ex smpb smpdb exb on onb onm dump dumpm m n pk pkl}

    # climbing bundle, from its left edge: s and g on metal4 with vdd shields
    # between and beside them, over a metal3 vdd underlay that screens the
    # metal2 tracks passing below
    variable bundle {s 0 vdd 180 g 360 left -200 right 620 next 760}

    variable tracks {}
    variable trunks {}
    variable spans {}
    variable bundles {}
    variable spines {}
    variable jogs {}
    variable centre 0
    variable holes {}
}

# hold nodes, shielded by vdd tracks wherever they run
proc colmem::held {net} {
    return [regexp {^g_\d+$} $net]
}

# nets that climb on metal4 inside a bundle
proc colmem::lifted {net} {
    return [regexp {^[sg]_\d+$} $net]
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
    return [list [llength [order $lower]] [llength [order $upper]]]
}

# Track order of a channel: hold nodes farthest from the row, so that only
# their own stubs cross other tracks, each between two vdd tracks.
proc colmem::order {nets} {
    set plain {}
    set hold {}
    foreach net $nets {
        if {[held $net]} { lappend hold $net } else { lappend plain $net }
    }
    set result $plain
    if {[llength $hold] > 0 && [lindex $result end] ne "vdd"} { lappend result vdd }
    foreach net $hold { lappend result $net vdd }
    return $result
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
# one column get the same tracks. A vdd track beside a hold node's track
# covers that track's whole length.
proc colmem::channel {terms edge dir offset {owner {}}} {
    variable tracks
    set nets {}
    foreach t $terms {
        set net [lindex $t 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set entries [order $nets]
    set base [llength $tracks]
    set done {}
    set i 0
    foreach net $entries {
        set ty [expr {$edge + $dir * ($offset + 100 * $i)}]
        set xs {}
        if {$net ni $done} {
            foreach t $terms {
                lassign $t tnet x yend layer
                if {$tnet ne $net} continue
                lappend xs $x
                stub $layer $x $yend $ty $dir
            }
            lappend done $net
        }
        set cover {}
        if {$net eq "vdd"} {
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < [llength $entries] && [held [lindex $entries $j]]} {
                    lappend cover [expr {$base + $j}]
                }
            }
        }
        lappend tracks [list $net $ty $xs $owner $cover {}]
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

# Each track runs to the nearest trunk of its net (the one its owner names,
# if any) and drops a via2 there; trunks span what they reach. A track of s
# or g drops through a hole in its bundle's underlay to metal4, and the vdd
# tracks beside a hold node drop into the underlay beside its trunk.
proc colmem::route {} {
    variable tracks
    variable trunks
    variable spans
    variable bundle
    variable bundles
    variable spines
    variable jogs
    variable centre
    variable holes
    set reach {}
    foreach pass {plain cover} {
        set i -1
        foreach track $tracks {
            incr i
            lassign $track net ty xs owner cover drops
            if {($pass eq "plain") != ([llength $cover] == 0)} continue
            set tx {}
            if {$pass eq "cover"} {
                set lo {}
                set hi {}
                foreach j $cover {
                    lassign [dict get $reach $j] jlo jhi
                    lappend lo $jlo
                    lappend hi $jhi
                }
                # beside the covered trunk, on the underlay under its shield
                set tx [expr {[lindex [dict get $reach [lindex $cover 0]] 2] - [dict get $bundle g] + [dict get $bundle vdd]}]
                set lo [tcl::mathfunc::min {*}$lo {*}$xs $tx]
                set hi [tcl::mathfunc::max {*}$hi {*}$xs $tx]
                set drops [list $tx]
            } elseif {[llength $drops] > 0} {
                set lo [tcl::mathfunc::min {*}$drops]
                set hi [tcl::mathfunc::max {*}$drops]
                set tx [lindex $drops 0]
            } else {
                set lo [tcl::mathfunc::min {*}$xs]
                set hi [tcl::mathfunc::max {*}$xs]
                set choices {}
                if {[dict exists $trunks $net]} {
                    set choices [dict get $trunks $net]
                    if {$owner ne "" && [dict exists $owner $net]} { set choices [list [dict get $owner $net]] }
                }
                if {[llength $choices] > 0} {
                    set best {}
                    foreach x $choices {
                        set cost [expr {$x < $lo ? $lo - $x : ($x > $hi ? $x - $hi : 0)}]
                        if {$best eq "" || $cost < [lindex $best 1]} { set best [list $x $cost] }
                    }
                    set tx [lindex $best 0]
                    set lo [expr {min($lo, $tx)}]
                    set hi [expr {max($hi, $tx)}]
                }
                if {$tx ne ""} { set drops [list $tx] }
            }
            dict set reach $i [list $lo $hi $tx $drops]
        }

        # Each column's hold-node tracks get the same total length: the jog
        # of a shorter one runs on past its ends towards the middle.
        if {$pass eq "plain"} {
            set length {}
            dict for {i r} $reach {
                set net [lindex $tracks $i 0]
                if {![held $net]} continue
                lassign $r lo hi
                dict incr length $net [expr {$hi - $lo}]
            }
            set most [tcl::mathfunc::max {*}[dict values $length]]
            dict for {net i} $jogs {
                lassign [dict get $reach $i] lo hi tx drops
                set extra [expr {$most - [dict get $length $net]}]
                if {($lo + $hi) / 2 < $centre} { incr hi $extra } else { incr lo -$extra }
                dict set reach $i [list $lo $hi $tx $drops]
            }
        }
    }

    # tracks and drops
    set i -1
    foreach track $tracks {
        incr i
        set net [lindex $track 0]
        set ty [lindex $track 1]
        lassign [dict get $reach $i] lo hi tx drops
        foreach x $drops {
            if {[lifted $net]} {
                lappend holes [list $x $ty]
            } else {
                via via2 $x $ty 28
            }
            attach $net $x $ty
        }
        rect metal2 [expr {$lo - 46}] [expr {$ty - 32}] [expr {$hi + 46}] [expr {$ty + 32}]
    }

    # underlays, holes and metal4
    set inside {}
    set groups {}
    foreach b $bundles {
        lassign $b x0 s g
        set keys [list [list $s [expr {$x0 + [dict get $bundle s]}]] \
            [list $g [expr {$x0 + [dict get $bundle g]}]] [list vdd [expr {$x0 + [dict get $bundle vdd]}]]]
        lappend groups [list $keys [expr {$x0 + [dict get $bundle left]}] [expr {$x0 + [dict get $bundle right]}] bundle]
    }
    foreach spine $spines {
        lassign $spine x g
        set keys [list [list $g $x] [list vdd [expr {$x - [dict get $bundle g] + [dict get $bundle vdd]}]]]
        lappend groups [list $keys [expr {$x - 260}] [expr {$x + 260}] spine]
    }
    # hold-node trunks of one kind share their extent
    set extent {}
    foreach group $groups {
        lassign $group keys left right kind
        foreach key $keys {
            if {![held [lindex $key 0]] || ![dict exists $spans $key]} continue
            lassign [dict get $spans $key] klo khi
            if {[dict exists $extent $kind]} {
                lassign [dict get $extent $kind] elo ehi
                set klo [expr {min($klo, $elo)}]
                set khi [expr {max($khi, $ehi)}]
            }
            dict set extent $kind [list $klo $khi]
        }
    }
    foreach group $groups {
        lassign $group keys left right kind
        set lo {}
        set hi {}
        foreach key $keys {
            lappend inside $key
            if {![dict exists $spans $key]} continue
            lassign [dict get $spans $key] klo khi
            if {[held [lindex $key 0]]} { lassign [dict get $extent $kind] klo khi }
            lappend lo $klo
            lappend hi $khi
        }
        set lo [tcl::mathfunc::min {*}$lo]
        set hi [tcl::mathfunc::max {*}$hi]
        rect metal3 $left [expr {$lo - 300}] $right [expr {$hi + 60}]
    }
    # holes keep the 0.4 um that wide metal3 asks around each pad
    foreach h $holes {
        lassign $h x y
        box [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
        erase metal3
    }
    foreach h $holes {
        lassign $h x y
        via metal3 $x $y 50
        via via2 $x $y 28
        via via3 $x $y 32
    }
    foreach group $groups {
        lassign $group keys left right kind
        foreach key $keys {
            lassign $key net x
            if {![held $net]} continue
            lassign [dict get $extent $kind] glo ghi
            rect metal4 [expr {$x - 50}] [expr {$glo - 50}] [expr {$x + 50}] [expr {$ghi + 50}]
            foreach dx {-180 180} {
                set sx [expr {$x + $dx}]
                rect metal4 [expr {$sx - 50}] [expr {$glo - 250}] [expr {$sx + 50}] [expr {$ghi + 250}]
                via via3 $sx [expr {$glo - 200}] 32
                via via3 $sx [expr {$ghi + 200}] 32
            }
        }
    }
    dict for {key span} $spans {
        lassign $key net x
        lassign $span lo hi
        if {[lifted $net] && ![held $net]} {
            rect metal4 [expr {$x - 50}] [expr {$lo - 50}] [expr {$x + 50}] [expr {$hi + 50}]
        } elseif {$key ni $inside} {
            rect metal3 [expr {$x - 36}] [expr {$lo - 40}] [expr {$x + 36}] [expr {$hi + 40}]
        }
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
    variable bundle
    variable bundles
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
    set x0 [expr {$right + 300 - [dict get $bundle left]}]
    foreach net {s vdd g} {
        dict set owner [dict get $rename $net] [expr {$x0 + [dict get $bundle $net]}]
    }
    set tx [expr {$x0 + [dict get $bundle next]}]
    foreach net $trunk_order {
        if {$net in {s vdd g}} continue
        dict set owner [dict get $rename $net] $tx
        incr tx 140
    }
    lappend bundles [list $x0 s_$k g_$k]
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
    return [list $used [expr {$tx + 300}] $y [list [expr {$x0 + [dict get $bundle left]}] [expr {$x0 + [dict get $bundle right]}]]]
}

# MEMORY ARRAY
# Sixteen W 8 units in a 4 x 4 common centroid, each column's four units
# point-symmetric about the centre, inside a ring of dummies on vdd.
proc colmem::array {x y suffix owner} {
    set pattern {
        {0 1 2 3}
        {2 3 0 1}
        {1 0 3 2}
        {3 2 1 0}
    }
    set lower_tracks [llength [order {vdd s_0 s_1 s_2 s_3}]]
    set upper_tracks [llength [order {vdd g_0 g_1 g_2 g_3}]]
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
        set y0 [expr {$y + [depth $lower_tracks 150]}]
        lassign [row $devices $x $y0 380 $suffix] lower upper top end
        channel $lower $y0 -1 150 $owner
        channel $upper $top 1 150 $owner
        set y [expr {$top + [depth $upper_tracks 150] + 120}]
    }
    return $y
}

# JOGS
# One shielded metal2 track a column from its bundle to its spine, {net
# bundle_x spine_x} each.
proc colmem::jogs {ends y} {
    variable tracks
    variable jogs
    set entries [order [lmap end $ends {lindex $end 0}]]
    set base [llength $tracks]
    set i 0
    foreach net $entries {
        set ty [expr {$y + 150 + 100 * $i}]
        set cover {}
        set drops {}
        if {[held $net]} {
            foreach end $ends {
                if {[lindex $end 0] eq $net} { set drops [lrange $end 1 2] }
            }
            dict set jogs $net [expr {$base + $i}]
        } else {
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < [llength $entries] && [held [lindex $entries $j]]} {
                    lappend cover [expr {$base + $j}]
                }
            }
        }
        lappend tracks [list $net $ty {} {} $cover $drops]
        incr i
    }
    return [expr {$y + [depth [llength $entries] 150]}]
}

# HOLD CAPACITORS
# Top plate to its track through metal4, via3 and a metal3 pad; the pad keeps
# 1.34 um from the MIM (capm.11). Bottom plate to vdd through a metal3 tab.
proc colmem::caps {xs y nets owner} {
    variable cap_plate
    set terms {}
    foreach cx $xs net $nets {
        box $cx $y $cx $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xch_$net w 13.5 l 13.5
        lappend terms [list $net [expr {$cx + 300}] [expr {$y + 300}] metal4]
        lappend terms [list vdd [expr {$cx + 2800}] $y metal3]
    }
    channel $terms $y -1 500 $owner
    return [expr {$y + [lindex $cap_plate 3]}]
}

# A trunk that climbs past a capacitor keeps 2 um from its plate, clear of
# the 1.34 um that capm.11 asks from the MIM.
proc colmem::clear {x1 x2 used} {
    foreach range $used {
        lassign $range lo hi
        if {$hi > $x1 - 400 && $lo < $x2 + 400} { return 0 }
    }
    return 1
}

# TOP
proc draw_memories {x y} {
    set colmem::tracks {}
    set colmem::trunks {}
    set colmem::spans {}
    set colmem::bundles {}
    set colmem::spines {}
    set colmem::jogs {}
    set colmem::holes {}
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
        lassign [colmem::column $k $cx [expr {$oy + 900}]] used cx ytop range
        set top [expr {max($top, $ytop)}]
        lappend up $range
        foreach {net tx} $used {
            lappend climb($k) $net $tx
        }
    }
    set width [expr {$cx - $ox}]
    set centre [expr {$ox + $width / 2}]

    # spines beside the array, mirrored about the centre, clear of the bundles
    set colmem::centre $centre
    set array_width [expr {6 * 1466 - 380}]
    set reach [expr {$array_width / 2 + 660}]
    while {![colmem::clear [expr {$centre - $reach - 780}] [expr {$centre - $reach + 260}] $up] ||
           ![colmem::clear [expr {$centre + $reach - 260}] [expr {$centre + $reach + 780}] $up]} {
        incr reach 20
    }
    set owner {}
    set ends {}
    set spine_vdd {}
    foreach k {0 1 2 3} side {-1 -1 1 1} step {520 0 0 520} {
        set x [expr {$centre + $side * ($reach + $step)}]
        lappend colmem::spines [list $x g_$k]
        colmem::trunk g_$k $x
        dict set owner g_$k $x
        lappend up [list [expr {$x - 260}] [expr {$x + 260}]]
        lappend ends [list g_$k [dict get $climb($k) g] $x]
        lappend spine_vdd [expr {$x - 180}]
    }
    set jog_top [colmem::jogs $ends [expr {$top + 400}]]

    # array and capacitors about one centre
    set lower_caps [expr {$jog_top + 400 + [colmem::depth [llength [colmem::order {g_0 vdd g_3}]] 500]}]
    set array_bottom [expr {$lower_caps + 2780 + 1100}]
    set array_top [colmem::array [expr {$centre - $array_width / 2}] $array_bottom "" $owner]
    set middle [expr {($array_bottom + $array_top - 120) / 2}]
    set upper_caps [expr {2 * $middle - $lower_caps - 2780}]
    set offset 1600
    while {![colmem::clear [expr {$centre - $offset - 1390}] [expr {$centre - $offset + 1682}] $up] ||
           ![colmem::clear [expr {$centre + $offset - 1390}] [expr {$centre + $offset + 1682}] $up]} {
        incr offset 20
    }
    set left [expr {$centre - $offset - 1390}]
    set right [expr {$centre + $offset - 1390}]
    # each capacitor on the side of its column's spine
    colmem::caps [list $left $right] $lower_caps {g_0 g_3} $owner
    set cap_top [colmem::caps [list $left $right] $upper_caps {g_1 g_2} $owner]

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
    foreach x $spine_vdd {
        colmem::attach vdd $x [expr {$rail_top - 200}]
        colmem::via via2 $x [expr {$rail_top - 200}] 28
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
