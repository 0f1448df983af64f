# ------------------------------------------------------------------------------
# ref_core.tcl: drawn reference core, PNP array and resistor row
# ------------------------------------------------------------------------------
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ref_core.tcl
# Writes build/mag/ref_core.mag and the generated resistor cell beside it. All lengths in um.

# ---- Set-up
set out build/mag
file mkdir $out
drc off
load ref_core

proc um {value} { return [format %.3fum $value] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via1 cut with its built-in enclosure, centred on (x, y)
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc port_label {name index x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.3um 0 0 0 c metal1
    port make $index
}

# ---- Floor plan
set pnp_pitch   3.72                 ;# kit array pitch: collector rings abut
set res_pitch   2.54                 ;# guard rings shared
set res_x0      50.0                 ;# origin of the row's first segment
set res_y0      13.11                ;# bottom guard rail level with the array's collector rail

# PNP array, bottom row first: A = Q_a, B = Q_b, C = Q_c, D = dummy
set pnp_map {
    DDDDDDDDDDDD
    DCCCCCCCCCCD
    DACCCBBCCCAD
    DACCCBBCCCAD
    DCCCCCCCCCCD
    DDDDDDDDDDDD
}

# Resistor row, left to right: 1 = R1, 2 = R2, D = dummy, with R2 spread symmetrically in R1
set res_map "DD[string repeat 1 15]2[string repeat 1 15]2[string repeat 1 14]2[string repeat 1 15]2[string repeat 1 15]DD"

# emitter track heights above each PNP row, and the riser of each net right of the array
set track_y  {C 3.05 B 3.65 A 4.25}
set riser_x  {A 45.30 B 45.90 C 46.50}
set net_of   {A e_a B e_b C e_c}

# ---- PNP units
set count {A 0 B 0 C 0 D 0}
set row 0
foreach line $pnp_map {
    for {set col 0} {$col < [string length $line]} {incr col} {
        set kind [string index $line $col]
        dict incr count $kind
        set x [expr {$col * $pnp_pitch}]
        set y [expr {$row * $pnp_pitch}]
        box [um $x] [um $y] [um $x] [um $y]
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 q[string tolower $kind][dict get $count $kind]
    }
    incr row
}

# ---- Resistor segments
# The generator puts the cell's lower-left on the box; its origin is 1.27, 12.895 up and right.
set count {1 0 2 0 D 0}
set res_name {1 r1_ 2 r2_ D rd}
for {set i 0} {$i < [string length $res_map]} {incr i} {
    set kind [string index $res_map $i]
    dict incr count $kind
    set x [expr {$res_x0 + $i * $res_pitch - 1.27}]
    set y [expr {$res_y0 - 12.895}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 [dict get $res_name $kind][dict get $count $kind] \
        w 1.41 l 20.5 guard 1
}

# Paint into the top cell from here on, not into the last generated one.
select top cell
edit

# ---- PNP straps
set tracks {}
set row 0
foreach line $pnp_map {
    for {set col 0} {$col < [string length $line]} {incr col} {
        set kind [string index $line $col]
        set x [expr {$col * $pnp_pitch}]
        set y [expr {$row * $pnp_pitch}]

        # base to collector ring, across the 0.31 um gap
        rect locali [expr {$x + 0.635}] [expr {$y + 1.82}] [expr {$x + 0.945}] [expr {$y + 2.16}]
        if {$kind eq "D"} {
            # dummy: emitter to base as well
            rect locali [expr {$x + 1.305}] [expr {$y + 1.82}] [expr {$x + 1.595}] [expr {$y + 2.16}]
            continue
        }

        # emitter stub up to its net's track
        set ty [expr {$y + [dict get $track_y $kind]}]
        rect metal1 [expr {$x + 1.83}] [expr {$y + 2.30}] [expr {$x + 2.15}] [expr {$ty + 0.16}]
        lappend tracks [list $kind $ty [expr {$x + 1.83}]]
    }
    incr row
}

# ---- Emitter tracks and risers
# One metal2 track a net in each row's channel, run right to that net's metal1 riser.
foreach kind {A B C} {
    set rx [dict get $riser_x $kind]
    set starts {}
    foreach track $tracks {
        lassign $track k ty xs
        if {$k ne $kind} continue
        if {![dict exists $starts $ty] || $xs < [dict get $starts $ty]} { dict set starts $ty $xs }
    }
    set levels [lsort -real [dict keys $starts]]
    set ylow  [expr {[lindex $levels 0] - 0.16}]
    set yhigh [expr {[lindex $levels end] + 0.16}]
    rect metal1 [expr {$rx - 0.16}] $ylow [expr {$rx + 0.16}] $yhigh
    foreach ty $levels {
        rect metal2 [dict get $starts $ty] [expr {$ty - 0.16}] [expr {$rx + 0.16}] [expr {$ty + 0.16}]
        via1 $rx $ty
    }
    dict set riser_span $kind [list $rx $ylow $yhigh]
}
foreach track $tracks {
    lassign $track k ty xs
    via1 [expr {$xs + 0.16}] $ty
}

# ---- vee: array collector rail to metal1, and to the resistor row's guard ring
rect metal1 1.44 0.10 2.56 0.33
rect viali 1.50 0.13 2.50 0.30
rect locali 44.50 0.13 [expr {$res_x0 - 1.25}] 0.30

# ---- Resistor wiring
proc res_x {i} { return [expr {$::res_x0 + $i * $::res_pitch}] }

# Pad ends: side 1 is the top, -1 the bottom. The inner part of a pad is next to the body, the outer
# part next to the guard ring.
proc pad_strap {i j side} {
    set y0 [expr {$::res_y0 + $side * 10.195}]
    set y1 [expr {$::res_y0 + $side * 12.3}]
    rect metal1 [expr {[res_x $i] - 0.655}] [expr {min($y0, $y1)}] [expr {[res_x $j] + 0.655}] [expr {max($y0, $y1)}]
}
proc inner_hop {i j side} {
    set yc [expr {$::res_y0 + $side * 10.385}]
    rect metal2 [expr {[res_x $i] - 0.16}] [expr {$yc - 0.16}] [expr {[res_x $j] + 0.16}] [expr {$yc + 0.16}]
    via1 [res_x $i] $yc
    via1 [res_x $j] $yc
}
# R2 link: three-cut vias on the pads' outer parts and a 1 um metal2 track over the guard rail, about
# 8 Ohm a link against R2's 20 kOhm (the extraction is C only and does not show it).
proc r2_link {i j side} {
    set yv [expr {$::res_y0 + $side * 12.11}]
    foreach k [list $i $j] {
        set x [res_x $k]
        rect metal2 [expr {$x - 0.53}] [expr {min($yv - $side * 0.16, $::res_y0 + $side * 12.45)}] \
            [expr {$x + 0.53}] [expr {max($yv - $side * 0.16, $::res_y0 + $side * 12.45)}]
        rect via1 [expr {$x - 0.5}] [expr {$yv - 0.13}] [expr {$x + 0.5}] [expr {$yv + 0.13}]
    }
    set y0 [expr {$::res_y0 + $side * 12.45}]
    set y1 [expr {$::res_y0 + $side * 13.45}]
    rect metal2 [expr {[res_x $i] - 0.53}] [expr {min($y0, $y1)}] [expr {[res_x $j] + 0.53}] [expr {max($y0, $y1)}]
}

# A resistor port sits on its end segment's free pad, so no lead inside the core carries its current.
proc pad_port {name index i side} {
    set y0 [expr {$::res_y0 + $side * 10.195}]
    set y1 [expr {$::res_y0 + $side * 12.3}]
    rect metal1 [expr {[res_x $i] - 0.655}] [expr {min($y0, $y1)}] [expr {[res_x $i] + 0.655}] [expr {max($y0, $y1)}]
    port_label $name $index [expr {[res_x $i] - 0.655}] [expr {min($y0, $y1)}] [expr {[res_x $i] + 0.655}] [expr {max($y0, $y1)}]
}

# R1 serpentine: links alternate top and bottom; a link over an R2 segment hops on metal2
set r1 {}
set r2 {}
set dummies {}
for {set i 0} {$i < [string length $res_map]} {incr i} {
    switch [string index $res_map $i] {
        1 { lappend r1 $i }
        2 { lappend r2 $i }
        D { lappend dummies $i }
    }
}
for {set k 0} {$k < [llength $r1] - 1} {incr k} {
    set i [lindex $r1 $k]
    set j [lindex $r1 [expr {$k + 1}]]
    set side [expr {$k % 2 == 0 ? 1 : -1}]
    if {$j == $i + 1} { pad_strap $i $j $side } else { inner_hop $i $j $side }
}

# R2: bottom, top, bottom links, both ends on top
foreach {a b side} [list 0 1 -1  1 2 1  2 3 -1] {
    r2_link [lindex $r2 $a] [lindex $r2 $b] $side
}

# dummy segments: both pads to the guard rail
foreach i $dummies {
    set x [res_x $i]
    foreach side {1 -1} {
        set yp [expr {$res_y0 + $side * 12.2}]
        set yg [expr {$res_y0 + $side * 13.04}]
        rect metal1 [expr {$x - 0.36}] [expr {min($yp, $yg)}] [expr {$x + 0.36}] [expr {max($yp, $yg)}]
        set y0 [expr {$res_y0 + $side * 12.81}]
        set y1 [expr {$res_y0 + $side * 12.98}]
        rect viali [expr {$x - 0.3}] [expr {min($y0, $y1)}] [expr {$x + 0.3}] [expr {max($y0, $y1)}]
    }
}

# ---- Ports, in the schematic's order
port_label vee 1 1.44 0.10 2.56 0.33
# emitter labels at staggered ends of the risers, so that they stay apart
set index 2
foreach kind {A B C} end {top bottom bottom} {
    lassign [dict get $riser_span $kind] rx ylow yhigh
    set y0 [expr {$end eq "top" ? $yhigh - 0.32 : $ylow}]
    port_label [dict get $net_of $kind] $index [expr {$rx - 0.16}] $y0 [expr {$rx + 0.16}] [expr {$y0 + 0.32}]
    incr index
}
# R1's ends at the bottom; R2's r2n end on the segment nearest the array (r2n meets e_c above)
pad_port r1p 5 [lindex $r1 0] -1
pad_port r1n 6 [lindex $r1 end] -1
pad_port r2p 7 [lindex $r2 end] 1
pad_port r2n 8 [lindex $r2 0] 1

# ---- Save: the top cell and the generated resistor cell only (the PNP is the kit's own cell)
# Saving under a path renames the cell to that path, so its children are listed first.
select top cell
set children [cellname list children ref_core]
save $out/ref_core
foreach cell $children {
    if {[string match sky130_fd_pr__res_high_po* $cell]} {
        load $cell
        save $out/$cell
    }
}
quit -noprompt
