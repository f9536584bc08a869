# Coordinates are Magic internal units of 5 nm (snap internal).

source layout/wta.tcl
source layout/colmem.tcl

namespace eval core {
    variable pins {}
}

proc core::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# label centre in a cell's own coordinates
proc core::port_x {cell net} {
    load $cell
    box 0 -1 0 -1
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    # findlabel leaves the box where it was when it finds nothing
    if {$y1 != 0} { error "no label $net on the bottom edge of $cell" }
    return [expr {($x1 + $x2) / 2}]
}

proc core::size {cell} {
    load $cell
    select top cell
    return [box values]
}

# via2 as colmem draws it, a 0.28 um contact on a 0.32 um metal2 track
proc core::via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc core::pin {net layer x1 y1 x2 y2} {
    variable pins
    dict set pins $net [list $layer $x1 $y1 $x2 $y2]
}

# REGIONS
draw_wta 0 0
draw_memories 0 0
snap internal
units internal
set wta_box [core::size rank_core_wta]
set mem_box [core::size rank_core_mem]
set wta_height [lindex $wta_box 3]
set mem_height [lindex $mem_box 3]

set wta_nets {vcg vcs vbn vcn iwout iwa iwr in0 in1 in2 in3 win0 win1 win2 win3}
foreach net $wta_nets {
    set wta_x($net) [wta::trunk_x $net]
}
set mem_nets {col0 out0 ex0 col1 out1 ex1 col2 out2 ex2 col3 out3 ex3}
foreach net $mem_nets {
    set mem_x($net) [core::port_x rank_core_mem $net]
}

# CHANNEL TRACKS
# One metal2 track a net between the two regions: the WTA's own pins lowest,
# then the column lines, the exclusion lines and the joining nets nearest to
# the memories. Column lines and joining nets have vss tracks between them.
set tracks {vbn vcn iwout iwa iwr win0 win1 win2 win3 vss col0 vss col1 vss col2 vss col3 vss \
    ex0 ex1 ex2 ex3 vss in0 vss in1 vss in2 vss in3 vss}
set track_pitch 120
set joining_pitch 240  ;# joining nets further from their shields, for less load
set first_track [expr {$wta_height + 300}]
set ty $first_track
set previous ""
foreach net $tracks {
    if {$previous ne ""} {
        if {[string match in* $net] || [string match in* $previous]} {
            incr ty $joining_pitch
        } else {
            incr ty $track_pitch
        }
    }
    lappend track_y $ty
    set previous $net
}
set last_track $ty
# memories moved right by what they draw left of their origin
set mem_x0 [expr {-[lindex $mem_box 0]}]
set mem_y0 [expr {$last_track + 400}]
set right [expr {$mem_x0 + [lindex $mem_box 2]}]
set top [expr {$mem_y0 + $mem_height}]

cellname create rank_core
load rank_core
getcell rank_core_wta child 0 0 parent 0 0
getcell rank_core_mem child 0 0 parent $mem_x0 $mem_y0

# every track of a group spans the group's whole reach, so that the four
# columns see the same metal; vss tracks end on the vss strap at the right
set strap [expr {$right - 600}]
foreach group {col ex in} {
    set reach($group) 0
    set start($group) $strap
}
foreach k {0 1 2 3} {
    foreach group {col ex} {
        set reach($group) [expr {max($reach($group), $mem_x0 + $mem_x($group$k))}]
        set start($group) 0
    }
    set reach(in) [expr {max($reach(in), $mem_x0 + $mem_x(out$k))}]
    set start(in) [expr {min($start(in), $wta_x(in$k))}]
}

set shield_tracks {}
foreach net $tracks ty $track_y {
    set name $net
    set group [string trimright $net 0123]
    if {$net eq "vss"} {
        lappend shield_tracks $ty
        core::rect metal2 0 [expr {$ty - 32}] $strap [expr {$ty + 32}]
        continue
    }
    if {$group eq "in"} {
        set name out[string index $net end]
    } else {
        core::pin $net metal2 0 [expr {$ty - 32}] 100 [expr {$ty + 32}]
    }
    if {[info exists reach($group)]} {
        set lo $start($group)
        set hi $reach($group)
    } elseif {[info exists wta_x($net)]} {
        set lo 0
        set hi $wta_x($net)
    }
    core::rect metal2 [expr {max(0, $lo - 46)}] [expr {$ty - 32}] [expr {$hi + 46}] [expr {$ty + 32}]
    # risers from the WTA's top edge and from the memories' bottom edge
    if {[info exists wta_x($net)]} {
        set x $wta_x($net)
        core::rect metal3 [expr {$x - 50}] [expr {$wta_height - 100}] [expr {$x + 50}] [expr {$ty + 40}]
        core::via2 $x $ty
    }
    if {[info exists mem_x($name)]} {
        set x [expr {$mem_x0 + $mem_x($name)}]
        core::rect metal3 [expr {$x - 36}] [expr {$ty - 40}] [expr {$x + 36}] [expr {$mem_y0 + 80}]
        core::via2 $x $ty
    }
}

# SHIELD RISERS
# the input shields climb on beside the joining nets' risers
foreach x [wta::shield_x $wta::inputs] {
    core::rect metal3 [expr {$x - 50}] [expr {$wta_height - 100}] [expr {$x + 50}] [expr {[lindex $shield_tracks end] + 40}]
    foreach ty $shield_tracks { core::via2 $x $ty }
}

# COMMON NODE
# vcg and vcs are one net in the schematic, joined just above the WTA
set x1 $wta_x(vcg)
set x2 $wta_x(vcs)
core::rect metal3 [expr {$x1 - 50}] [expr {$wta_height - 100}] [expr {$x1 + 50}] [expr {$wta_height + 100}]
core::rect metal3 [expr {$x2 - 50}] [expr {$wta_height - 100}] [expr {$x2 + 50}] [expr {$wta_height + 100}]
core::rect metal3 [expr {$x1 - 50}] $wta_height [expr {$x2 + 50}] [expr {$wta_height + 100}]

# SHARED CONTROL LINES
foreach {net level} {smp 550 smpd 650 vcp 750} {
    set y [expr {$mem_y0 + $level}]
    core::rect metal2 0 [expr {$y - 32}] [expr {$mem_x0 + 200}] [expr {$y + 32}]
    core::pin $net metal2 0 [expr {$y - 32}] 100 [expr {$y + 32}]
}

# SUPPLIES
# vss runs under the WTA and up the right side to the memories' bottom rail;
# vdd leaves the WTA's top rail on metal3 over that strap and climbs outside it.
core::rect metal2 0 0 $right 600
core::rect metal2 [expr {$right - 600}] 0 $right [expr {$mem_y0 + 400}]
core::pin vss metal2 100 100 500 500

set vdd_x [expr {$right + 300}]
set bridge_x [expr {$right - 1600}]
core::rect metal2 0 [expr {$wta_height - 600}] [expr {$right - 1000}] $wta_height
core::rect metal3 $bridge_x [expr {$wta_height - 600}] [expr {$vdd_x + 600}] $wta_height
core::rect via2 [expr {$bridge_x + 50}] [expr {$wta_height - 550}] [expr {$right - 1050}] [expr {$wta_height - 50}]
core::rect metal2 $vdd_x [expr {$wta_height - 600}] [expr {$vdd_x + 600}] $top
core::rect via2 [expr {$vdd_x + 50}] [expr {$wta_height - 550}] [expr {$vdd_x + 550}] [expr {$wta_height - 50}]
core::rect metal2 [expr {$right - 600}] [expr {$top - 400}] [expr {$vdd_x + 600}] $top
core::pin vdd metal2 100 [expr {$wta_height - 500}] 500 [expr {$wta_height - 100}]

# PINS
# in the schematic's port order
foreach net {col0 col1 col2 col3 iwout iwa iwr win0 win1 win2 win3 ex0 ex1 ex2 ex3 smp smpd vcp vbn vcn vdd vss} {
    lassign [dict get $core::pins $net] layer x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    label $net FreeSans 0.1 0 0 0 c $layer
    port make
}

select top cell
puts "rank_core [box values]"
file mkdir build/gds
gds write build/gds/rank_core.gds
quit -noprompt
