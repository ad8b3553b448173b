# kdc_dco layout

# Units are microns; x = 0 is the centre line, outp on the left, outn on the right.
set root [pwd]
file mkdir build/layout
cd build/layout
# Start from nothing, since load would read an old top cell from here
foreach old [glob -nocomplain *.mag *.ext] {file delete $old}
set vias {}

# Write coordinates in microns on the 5 nm grid
proc microns {args} {
    set out {}
    foreach a $args {lappend out [format %.3fum [expr {round($a * 200.0) / 200.0}]]}
    return $out
}

# Paint a layer
proc box_paint {layer x1 y1 x2 y2} {
    box values {*}[microns $x1 $y1 $x2 $y2]
    paint $layer
}

# Paint a layer and its mirror image
proc box_mirror {layer x1 y1 x2 y2} {
    box_paint $layer $x1 $y1 $x2 $y2
    box_paint $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Queue a via; vias go in last so that no later wire covers them
proc via {type x1 y1 x2 y2} {
    lappend ::vias [list $type $x1 $y1 $x2 $y2]
}

proc via_mirror {type x1 y1 x2 y2} {
    via $type $x1 $y1 $x2 $y2
    via $type [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Stack vias from one metal to another over one area
proc via_stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m < $to} {incr m} {
        via via$m $x1 $y1 $x2 $y2
    }
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box_paint $layer $x1 $y1 $x2 $y2
    box values {*}[microns $x1 $y1 $x2 $y2]
    label $name c $layer
    port make
}

# Make a generated MOS cell once and learn its contact pitch, gate row and ring row
set cells [dict create]
proc mos_cell {type w l nf guard} {
    set key "$type $w $l $nf $guard"
    if {[dict exists $::cells $key]} {return [dict get $::cells $key]}
    # Move the gate contact of a narrow device away from its diffusion contacts,
    # where the generator's gate via would crowd the drain and source metal
    set extra {}
    if {$w < 1} {set extra {gate_to_polycont 0.4}} elseif {$l >= 0.42} {set extra {gate_to_polycont 0.3}}
    # Keep the guard ring's implant 0.3 um clear of the gates (pSD.i, pSD.j)
    if {$guard} {lappend extra diff_tap_space 0.5 diff_gate_space 0.5}
    set name [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf m 1 guard $guard \
        conn_gates 1 topc 1 botc 0 {*}$extra]
    load $name
    units microns
    findlabel [expr {$nf == 1 ? "D" : "D0"}]
    lassign [box values] xd yc
    findlabel G
    set yg [lindex [box values] 1]
    set yb {}
    if {$guard} {
        findlabel B
        set yb [lindex [box values] 1]
    }
    select top cell
    set bbox [box values]
    # Stripe of via1 over each contact, as the generator draws it
    if {$w >= 0.58 && $l < 0.42} {
        set hs [expr {$w - 0.36}]
    } elseif {$l >= 0.42} {
        set hs [expr {max(0.2, $w - 0.15)}]
    } else {
        set hs 0.2
    }
    set info [dict create name $name nf $nf w $w p [expr {-2.0 * $xd / $nf}] x0 $xd \
        yc $yc yg $yg yb $yb hs $hs bbox $bbox]
    dict set ::cells $key $info
    return $info
}

# Place a MOS with its straps
#   orient: n (as drawn), h (mirrored about x), r (rotated 180 degrees)
#   drain: M3 bar over the even contacts, through via2
#   source: ring (M2 down to a bar on the guard ring), bar (M2 down to a bar below; no ring),
#   cap (on the drain bar too; the ring gets its own M2 bar)
# Returns the straps as rectangles in the parent: drain, source (or bulk), gate
proc mos_place {inst info cx cy orient source {dh 0}} {
    foreach k {name nf p x0 yc yg yb hs bbox} {set $k [dict get $info $k]}
    lassign $bbox bx1 by1 bx2 by2
    box values 0 0 0 0
    switch $orient {
        n {getcell $name child 0 0 parent {*}[microns $cx $cy]; set sx 1; set sy 1}
        h {getcell $name h child 0 0 parent {*}[microns $cx $cy]; set sx -1; set sy 1}
        r {getcell $name 180 child 0 0 parent {*}[microns $cx $cy]; set sx -1; set sy -1}
    }
    identify $inst
    set t [list $cx $cy $sx $sy]
    if {$dh == 0} {set dh [expr {max(0.2, $hs - 0.01)}]}
    set xl [expr {$x0 - 0.15}]
    set xr [expr {$x0 + $nf * $p + 0.15}]
    # Drain vias and bar
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $p}]
        # Grow a narrow device's contact pads downwards to the least Metal1 and Metal2 areas
        if {[dict get $info w] < 0.6} {
            box_paint m1 {*}[to_parent [expr {$xk - 0.13}] [expr {$yc - 0.3}] [expr {$xk + 0.13}] $yc {*}$t]
            box_paint m2 {*}[to_parent [expr {$xk - 0.1}] [expr {$yc - 0.59}] [expr {$xk + 0.1}] $yc {*}$t]
        }
        if {$k % 2 == 0 || $source eq "cap"} {
            via via2 {*}[to_parent [expr {$xk - 0.1}] [expr {$yc - $dh / 2}] [expr {$xk + 0.1}] [expr {$yc + $dh / 2}] {*}$t]
        }
    }
    set drain [to_parent $xl [expr {$yc - $dh / 2}] $xr [expr {$yc + $dh / 2}] {*}$t]
    box_paint m3 {*}$drain
    # Source extensions down to a bar on the ring or below the device
    set src {}
    if {$source eq "ring"} {
        set ys1 [expr {$yb - 0.4}]
        set ys2 [expr {$yb + 0.1}]
    } elseif {$source eq "bar"} {
        set ys1 [expr {$by1 - 0.6}]
        set ys2 [expr {$by1 - 0.1}]
    }
    if {$source eq "ring" || $source eq "bar"} {
        for {set k 1} {$k <= $nf} {incr k 2} {
            set xk [expr {$x0 + $k * $p}]
            box_paint m2 {*}[to_parent [expr {$xk - 0.1}] $ys1 [expr {$xk + 0.1}] $yc {*}$t]
        }
    }
    # Tie the ring's lower side to an M2 bar
    if {$yb ne ""} {
        set x1 [expr {$bx1 + 0.35}]
        set x2 [expr {$bx2 - 0.35}]
        box_paint m1 {*}[to_parent $x1 [expr {$yb - 0.36}] $x2 [expr {$yb + 0.08}] {*}$t]
        via via1 {*}[to_parent [expr {$x1 + 0.05}] [expr {$yb - 0.34}] [expr {$x2 - 0.05}] [expr {$yb - 0.14}] {*}$t]
        set ys1 [expr {$yb - 0.4}]
        set ys2 [expr {$yb + 0.1}]
        set xl2 [expr {min($xl, $x1)}]
        set xr2 [expr {max($xr, $x2)}]
    } else {
        set xl2 $xl
        set xr2 $xr
    }
    if {$source ne "cap" || $yb ne ""} {
        set src [to_parent $xl2 $ys1 $xr2 $ys2 {*}$t]
        box_paint m2 {*}$src
    }
    set gate [to_parent $x0 [expr {$yg - 0.1}] [expr {$x0 + $nf * $p}] [expr {$yg + 0.1}] {*}$t]
    return [dict create drain $drain source $src gate $gate]
}

# Transform a rectangle from a cell to the parent, ordered
proc to_parent {x1 y1 x2 y2 cx cy sx sy} {
    set a [expr {$cx + $sx * $x1}]
    set b [expr {$cx + $sx * $x2}]
    set c [expr {$cy + $sy * $y1}]
    set d [expr {$cy + $sy * $y2}]
    return [list [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]]
}


# Device cells
set nfet [mos_cell sg13_lv_nmos 4 0.13 44 1]
set pfet [mos_cell sg13_lv_pmos 4 0.13 44 1]
foreach u {4 2 1} {
    set switch($u) [mos_cell sg13_lv_nmos 3 0.13 [expr {10 * $u}] 0]
    set pulldown($u) [mos_cell sg13_lv_nmos 0.3 0.13 $u 1]
    set pullup($u) [mos_cell sg13_lv_pmos 0.15 0.5 $u 1]
}
set acq [mos_cell sg13_lv_nmos 0.8 0.5 1 1]
foreach nf {1 2 4 8 16} {
    set fine($nf) [mos_cell sg13_lv_nmos 0.15 0.13 $nf 1]
}
set tailfet [mos_cell sg13_lv_pmos 4 0.5 25 1]
set mirrorfet [mos_cell sg13_lv_pmos 4 0.5 4 1]
set fastfet [mos_cell sg13_lv_nmos 2 0.13 2 0]
set fixed_side 16.45
foreach {key size} [list unit 5.9 fixed $fixed_side tailcap 20 filter 40] {
    set mim($key) [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
}

# Coarse drivers from the kit's library, kept as drawn
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
# Tail resistor from the kit's PCell (kdc_dco_klayout.py), since Magic's own lacks two implant layers
gds read kdc_dco_rhigh.gds

# Top cell
load kdc_dco
units microns
select top cell

# Tank trunks on Metal4, one each side of the centre line
set trunk_in 2.0
set trunk_out 4.0
# Inner edges of the long Metal4 rails: tail, vss and vdd of the tail
set tail_rail 31.0
set vss_rail 34.0
set vdd_rail 36.0

# Cross-coupled pairs
# The two halves are turned 180 degrees against each other, so that each gate
# line crosses the centre line once, at its own height, and both are equally long.
set core_x 17.5
set core_rows [list xm1 xm2 $nfet 0 xm3a xm4a $pfet 8.5 xm3b xm4b $pfet 17]
set core_straps {}
foreach {left right info y} $core_rows {
    set sl [mos_place $left $info -$core_x $y n ring 2.4]
    set sr [mos_place $right $info $core_x $y r ring 2.4]
    # drains to the trunk on their own side
    lassign [dict get $sl drain] x1 y1 x2 y2
    box_paint m3 $x2 $y1 [expr {-$trunk_in}] $y2
    via via3 [expr {-$trunk_out + 0.1}] $y1 [expr {-$trunk_in - 0.1}] $y2
    lassign [dict get $sr drain] x1 y1 x2 y2
    box_paint m3 $trunk_in $y1 $x1 $y2
    via via3 [expr {$trunk_in + 0.1}] $y1 [expr {$trunk_out - 0.1}] $y2
    # gates across the centre line to the other trunk
    lassign [dict get $sl gate] x1 y1 x2 y2
    box_paint m2 $x2 $y1 $trunk_out $y2
    via_stack 2 4 [expr {$trunk_in + 0.1}] $y1 [expr {$trunk_out - 0.1}] $y2
    lassign [dict get $sr gate] x1 y1 x2 y2
    box_paint m2 [expr {-$trunk_out}] $y1 $x1 $y2
    via_stack 2 4 [expr {-$trunk_out + 0.1}] $y1 [expr {-$trunk_in - 0.1}] $y2
    lappend core_straps $left $sl $right $sr
    # sources and rings: the pair to vss, the p pair to the tail
    set rail [expr {$info eq $nfet ? $vss_rail : $tail_rail}]
    lassign [dict get $sl source] x1 y1 x2 y2
    box_paint m2 [expr {-$rail - 1.0}] $y1 $x1 $y2
    via_stack 2 4 [expr {-$rail - 0.9}] $y1 [expr {-$rail - 0.1}] $y2
    lassign [dict get $sr source] x1 y1 x2 y2
    box_paint m2 $x2 $y1 [expr {$rail + 1.0}] $y2
    via_stack 2 4 [expr {$rail + 0.1}] $y1 [expr {$rail + 0.9}] $y2
}

# Place a cell with its origin at a point
proc place {inst cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent {*}[microns $x $y]
    } else {
        getcell $cell $orient child 0 0 parent {*}[microns $x $y]
    }
    identify $inst
}

# Half-width of a cell
proc half {info} {
    return [lindex [dict get $info bbox] 2]
}

# Coarse bank
# Each row holds the units of one bit: on each side a row of unit capacitors, a
# pull-up and a pull-down, with the series switch across the centre line. The
# row's gate line runs on Metal2 over every gate bar and out under the left
# capacitors to the bit's strap.
set unit_pitch 7.1
set row_half 3.55
set coarse_rows {4 4 4 4 4 4 4 4 3 4 3 4 2 4 1 2 0 1}
set coarse_y0 45.0
set switch_edge [half $switch(4)]
set vss_in [expr {$switch_edge + 1.7}]
set vss_out [expr {$vss_in + 1.0}]
set pulldown_x [expr {$vss_out + 0.8 + [half $pulldown(4)]}]
set pullup_x [expr {$pulldown_x + [half $pulldown(4)] + 0.8 + [half $pullup(4)]}]
set vdd_in [expr {$pullup_x + [half $pullup(4)] + 0.6}]
set vdd_out [expr {$vdd_in + 1.0}]
set cap_in [expr {$vdd_out + 1.2}]
set cap_out [expr {$cap_in + 4 * $unit_pitch}]
set strap_x0 [expr {$cap_out + 1.5}]

set y $coarse_y0
set last_bit -1
set row 0
foreach {bit u} $coarse_rows {
    if {$last_bit >= 0 && $bit != $last_bit} {set y [expr {$y + 1.0}]}
    set yr [expr {$y + $row_half}]
    set row_y($row) $yr
    set bit_rows($bit) [lappend bit_rows($bit) $row]
    set last_bit $bit
    set ygl [expr {$yr + 2.6}]
    set gate_y($row) $ygl
    # switch across the centre line
    set info $switch($u)
    set ms [mos_place xms${row} $info 0 [expr {$ygl - [dict get $info yg]}] n bar]
    # pull-downs and pull-ups, mirrored
    foreach {side sx orient} {p -1 n n 1 h} {
        set info $pulldown($u)
        set md($side) [mos_place xmd${side}${row} $info [expr {$sx * $pulldown_x}] [expr {$ygl - [dict get $info yg]}] $orient ring]
        set info $pullup($u)
        set mu($side) [mos_place xmu${side}${row} $info [expr {$sx * $pullup_x}] [expr {$ygl - [dict get $info yg]}] $orient ring]
        # unit capacitors
        for {set j 0} {$j < $u} {incr j} {
            place xc${side}${row}_$j $mim(unit) [expr {$sx * ($cap_in + $row_half + $j * $unit_pitch)}] $yr
        }
    }
    # node between the capacitors and the switch, on Metal3 under the pulls
    lassign [dict get $md(p) drain] - a1 - a2
    lassign [dict get $mu(p) drain] - b1 - b2
    set c1 [expr {min($a1, $b1)}]
    set c2 [expr {max($a2, $b2)}]
    lassign [dict get $ms drain] dx1 dy1 dx2 dy2
    lassign [dict get $ms source] sx1 sy1 sx2 sy2
    box_paint m3 [expr {-$cap_in - 1.5}] $c1 [expr {$dx1 + 0.3}] $c2
    box_paint m3 [expr {$dx1 - 0.6}] $dy1 [expr {$dx1 + 0.3}] $c2
    box_paint m2 $sx2 $sy1 [expr {$sx2 + 1.2}] $sy2
    via via2 [expr {$sx2 + 0.5}] $sy1 [expr {$sx2 + 1.1}] $sy2
    box_paint m3 [expr {$sx2 + 0.5}] $sy1 [expr {$sx2 + 1.1}] $c2
    box_paint m3 [expr {$sx2 + 0.5}] $c1 [expr {$cap_in + 1.5}] $c2
    # down to the capacitors' bottom plates
    box_mirror m3 [expr {-$cap_in - 1.5}] [expr {$c1 - 0.4}] [expr {-$cap_in - 0.3}] [expr {$c2 + 0.4}]
    box_mirror m4 [expr {-$cap_in - 1.5}] [expr {$c1 - 0.4}] [expr {-$cap_in - 0.3}] [expr {$c2 + 0.4}]
    via_mirror via3 [expr {-$cap_in - 1.4}] [expr {$c1 - 0.3}] [expr {-$cap_in - 0.4}] [expr {$c2 + 0.3}]
    via_mirror via4 [expr {-$cap_in - 1.4}] [expr {$c1 - 0.3}] [expr {-$cap_in - 0.4}] [expr {$c2 + 0.3}]
    # pull-down sources to vss, pull-up sources to vdd
    lassign [dict get $md(p) source] x1 y1 x2 y2
    box_mirror m2 $x2 $y1 [expr {-$vss_in}] $y2
    via_mirror via2 [expr {-$vss_out + 0.1}] $y1 [expr {-$vss_in - 0.1}] $y2
    via_mirror via3 [expr {-$vss_out + 0.1}] $y1 [expr {-$vss_in - 0.1}] $y2
    lassign [dict get $mu(p) source] x1 y1 x2 y2
    box_mirror m2 [expr {-$vdd_out}] $y1 $x1 $y2
    via_mirror via2 [expr {-$vdd_out + 0.1}] $y1 [expr {-$vdd_in - 0.1}] $y2
    via_mirror via3 [expr {-$vdd_out + 0.1}] $y1 [expr {-$vdd_in - 0.1}] $y2
    # gate line
    lassign [dict get $mu(n) gate] x1 y1 x2 y2
    set strap_x [expr {-$strap_x0 - $bit * 1.2}]
    box_paint m2 [expr {$strap_x - 0.5}] [expr {$ygl - 0.1}] $x2 [expr {$ygl + 0.1}]
    via_stack 2 4 [expr {$strap_x - 0.4}] [expr {$ygl - 0.1}] [expr {$strap_x + 0.4}] [expr {$ygl + 0.1}]
    set y [expr {$y + $unit_pitch}]
    incr row
}
set coarse_y1 $y

# Acquisition and tracking banks
# Rows of MOS capacitors, channel on the tank and gate on the control bit, mirrored.
# Every control net has its own Metal2 line across the centre line; inner units
# take the lower lines, so that each outer unit's stub rises clear of them. Each
# line leaves on Metal5 to both edges; its port is on the right.
set bank_vss_in $vss_rail
set bank_vss_out [expr {$vss_rail + 1.0}]
set bank_edge 37.0
set bank_gap 0.5

# Draw one row; groups run from the centre outwards, each {net count info}
proc bank_row {y groups} {
    global trunk_in trunk_out bank_vss_in bank_vss_out bank_edge bank_gap
    set x [expr {$trunk_out + 1.0}]
    set g 0
    set ytop $y
    set lines {}
    set n 0
    foreach {net count info} $groups {
        set xs {}
        for {set k 0} {$k < $count} {incr k} {
            set h [half $info]
            set cx [expr {$x + $h}]
            set cy [expr {$y - [dict get $info yg]}]
            set sl [mos_place x${net}_p$k $info -$cx $cy n cap]
            set sr [mos_place x${net}_n$k $info $cx $cy h cap]
            set x [expr {$cx + $h + $bank_gap}]
            # a stub must stand on a gate, not between two
            lappend xs [expr {$cx + ([dict get $info nf] % 2 == 0 ? [dict get $info p] / 2 : 0)}]
            lassign [dict get $sl gate] gx1 gy1 gx2 gy2
            lassign [dict get $sl drain] dx1 dy1 dx2 dy2
            lassign [dict get $sl source] bx1 by1 bx2 by2
            if {$x > $bank_vss_in - 0.5} {error "bank row too wide for $net"}
        }
        set ygl [expr {$y + $g * 0.5}]
        if {$g == 0} {
            # the line is the gate bars' own level
            set xl [expr {-[lindex $xs end] - [half $info]}]
            set xr [expr {-$xl}]
            box_paint m2 $xl [expr {$ygl - 0.1}] $xr [expr {$ygl + 0.1}]
        } else {
            set xr [lindex $xs end]
            box_mirror m2 [expr {$xr - 0.1}] $y [expr {$xr + 0.1}] [expr {$ygl + 0.1}]
            box_paint m2 -$xr [expr {$ygl - 0.1}] $xr [expr {$ygl + 0.1}]
            set xr [expr {$xr + 0.1}]
        }
        # up to Metal5 and out, clear of the right half's Metal1 to Metal3
        # on both sides, so that outp and outn see the same line
        box_mirror m2 [expr {$xr - 0.3}] [expr {$ygl - 0.1}] [expr {$xr + 0.05}] [expr {$ygl + 0.1}]
        box_mirror m3 [expr {$xr - 1.2}] [expr {$ygl - 0.15}] [expr {$xr + 0.05}] [expr {$ygl + 0.15}]
        box_mirror m4 [expr {$xr - 1.2}] [expr {$ygl - 0.15}] [expr {$xr - 0.3}] [expr {$ygl + 0.15}]
        box_mirror m5 [expr {$xr - 1.2}] [expr {$ygl - 0.15}] [expr {$xr - 0.7}] [expr {$ygl + 0.15}]
        via_mirror via2 [expr {$xr - 0.25}] [expr {$ygl - 0.1}] $xr [expr {$ygl + 0.1}]
        via_mirror via3 [expr {$xr - 0.75}] [expr {$ygl - 0.1}] [expr {$xr - 0.5}] [expr {$ygl + 0.1}]
        via_mirror via4 [expr {$xr - 1.15}] [expr {$ygl - 0.1}] [expr {$xr - 0.9}] [expr {$ygl + 0.1}]
        box_mirror m5 [expr {$xr - 1.2}] [expr {$ygl - 0.1}] $bank_edge [expr {$ygl + 0.1}]
        lappend lines $net $ygl
        set ytop [expr {max($ytop, $ygl)}]
        incr g
    }
    # channel bars to the trunks, ring bars to vss
    box_mirror m3 [expr {-$x}] $dy1 -$trunk_in $dy2
    via_mirror via3 [expr {-$trunk_out + 0.1}] $dy1 [expr {-$trunk_in - 0.1}] $dy2
    box_mirror m2 -$bank_vss_out $by1 [expr {-$trunk_out - 0.5}] $by2
    via_mirror via2 [expr {-$bank_vss_out + 0.1}] $by1 [expr {-$bank_vss_in - 0.1}] $by2
    via_mirror via3 [expr {-$bank_vss_out + 0.1}] $by1 [expr {-$bank_vss_in - 0.1}] $by2
    return [list $by1 $ytop $lines]
}

set y [expr {$coarse_y1 + 3.0}]
set bank_y0 $y
set rows {}
for {set r 0} {$r < 8} {incr r} {
    set groups {}
    for {set j 0} {$j < 6} {incr j} {lappend groups acq[expr {$r * 6 + $j}] 1 $acq}
    lappend rows $groups
}
lappend rows [list fine6 2 $fine(16)] [list fine6 2 $fine(16)] [list fine5 2 $fine(16)] \
    [list fine4 1 $fine(16) fine3 1 $fine(8)] [list fine2 1 $fine(4) fine1 1 $fine(2) fine0 1 $fine(1)]
set port_lines {}
foreach groups $rows {
    set info [lindex $groups 2]
    # lowest point of the row below its gate level
    set drop [expr {[dict get $info yg] - [lindex [dict get $info bbox] 1] + 0.6}]
    lassign [bank_row [expr {$y + $drop}] $groups] ybot ytop lines
    lappend port_lines {*}$lines
    set y [expr {$ytop + 0.8}]
}
set bank_y1 $y
# join the two rows of fine6 at the edge and label every control port
set seen [dict create]
foreach {net yl} $port_lines {
    if {[dict exists $seen $net]} {
        set y0 [dict get $seen $net]
        box_paint m5 [expr {$bank_edge - 0.3}] $y0 $bank_edge $yl
    } else {
        dict set seen $net $yl
        pin $net m5 [expr {$bank_edge - 0.3}] [expr {$yl - 0.1}] $bank_edge [expr {$yl + 0.1}]
    }
}
box_mirror m4 -$bank_vss_out [expr {$bank_y0 - 1.0}] -$bank_vss_in $bank_y1

# Fixed capacitors below the coarse rows, bottom plates to vss
# Keep the band of the largest size, and each capacitor's inner edge at cap_in
set fixed_y [expr {$coarse_y0 - 1.0 - 10.5}]
set fixed_half [expr {$fixed_side / 2.0 + 0.6}]
place xfixed_p $mim(fixed) [expr {-$cap_in - $fixed_half}] $fixed_y
place xfixed_n $mim(fixed) [expr {$cap_in + $fixed_half}] $fixed_y
box_mirror m5 [expr {-$cap_in - 0.3}] [expr {$fixed_y - 1.0}] [expr {-$vss_in}] [expr {$fixed_y + 1.0}]
via_mirror via4 [expr {-$vss_out + 0.1}] [expr {$fixed_y - 0.9}] [expr {-$vss_in - 0.1}] [expr {$fixed_y + 0.9}]

# Top plates: one TopMetal1 sheet a side, tied to the trunk by bars
set sheet_y1 [expr {$fixed_y - $fixed_half + 0.8}]
set sheet_y2 [expr {$row_y([expr {$row - 1}]) + 2.75}]
box_mirror m6 [expr {-$cap_out + 0.8}] $sheet_y1 [expr {-$cap_in - 0.8}] $sheet_y2
foreach yb [list $fixed_y] {
    box_mirror m6 [expr {-$cap_in - 0.8}] [expr {$yb - 1.0}] [expr {-$trunk_in + 0.6}] [expr {$yb + 1.0}]
    box_mirror m5 [expr {-$trunk_out}] [expr {$yb - 0.7}] [expr {-$trunk_in}] [expr {$yb + 0.7}]
    via_mirror via4 [expr {-$trunk_out + 0.1}] [expr {$yb - 0.6}] [expr {-$trunk_in - 0.1}] [expr {$yb + 0.6}]
    via_mirror via5 [expr {-$trunk_out + 0.2}] [expr {$yb - 0.4}] [expr {-$trunk_in - 0.2}] [expr {$yb + 0.4}]
}

# Coarse supply rails
box_mirror m4 [expr {-$vss_out}] [expr {$fixed_y - 10.5}] [expr {-$vss_in}] $coarse_y1
box_mirror m4 [expr {-$vdd_out}] 20.6 [expr {-$vdd_in}] $coarse_y1

# Coarse drivers, one a bit, left of the bit straps
# Pin points are the kit LEF's: input A, output X, rails at 0 and 3.78.
set drivers {0 sg13g2_buf_1 0.48 2.095 1.45 2.6 1 sg13g2_buf_2 1.95 1.68 1.105 2.0
    2 sg13g2_buf_4 2.925 1.68 0.875 2.6 3 sg13g2_buf_8 1.04 1.68 5.39 2.6 4 sg13g2_buf_16 10.85 1.685 6.0 2.6}
set driver_x [expr {-$strap_x0 - 4 * 1.2 - 1.5 - 12.0}]
set driver_vss [expr {$driver_x - 2.5}]
set driver_vdd [expr {$driver_x - 4.5}]
set driver_y1 1e9
set driver_y2 -1e9
foreach {bit cell ax ay xx xy} $drivers {
    set rows $bit_rows($bit)
    set yc [expr {($row_y([lindex $rows 0]) + $row_y([lindex $rows end])) / 2}]
    set y0 [expr {$yc - 1.89}]
    place xcoarse_driver$bit $cell $driver_x $y0
    set driver_y1 [expr {min($driver_y1, $y0)}]
    set driver_y2 [expr {max($driver_y2, $y0 + 3.78)}]
    # rails out to the left
    box_paint m1 [expr {$driver_vdd - 0.1}] [expr {$y0 - 0.22}] [expr {$driver_x + 0.3}] [expr {$y0 + 0.22}]
    box_paint m1 [expr {$driver_vdd - 0.1}] [expr {$y0 + 3.56}] [expr {$driver_x + 0.3}] [expr {$y0 + 4.0}]
    via_stack 1 4 [expr {$driver_vss + 0.1}] [expr {$y0 - 0.2}] [expr {$driver_vss + 0.9}] [expr {$y0 + 0.2}]
    via_stack 1 4 [expr {$driver_vdd + 0.1}] [expr {$y0 + 3.58}] [expr {$driver_vdd + 0.9}] [expr {$y0 + 3.98}]
    # input port
    set x [expr {$driver_x + $ax}]
    set y [expr {$y0 + $ay}]
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin coarse$bit m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    # output to the bit strap
    set x [expr {$driver_x + $xx}]
    set y [expr {$y0 + $xy}]
    set strap_x [expr {-$strap_x0 - $bit * 1.2}]
    via via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    set yl [expr {$y0 + 2.6}]
    box_paint m2 [expr {$x - 0.15}] [expr {min($y, $yl) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yl) + 0.15}]
    set y $yl
    box_paint m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$strap_x + 0.4}] [expr {$y + 0.15}]
    via_stack 2 4 [expr {$strap_x - 0.4}] [expr {$y - 0.15}] [expr {$strap_x + 0.4}] [expr {$y + 0.15}]
    set g1 $gate_y([lindex $rows 0])
    set g2 $gate_y([lindex $rows end])
    box_paint m4 [expr {$strap_x - 0.4}] [expr {min($y, $g1) - 0.5}] [expr {$strap_x + 0.4}] [expr {max($y, $g2) + 0.5}]
}
set driver_y1 [expr {min($driver_y1, $row_y(0)) - 0.5}]
box_paint m4 $driver_vss $driver_y1 [expr {$driver_vss + 1.0}] [expr {$driver_y2 + 0.5}]
box_paint m4 $driver_vdd $driver_y1 [expr {$driver_vdd + 1.0}] [expr {$driver_y2 + 0.5}]
# driver supplies over to the coarse rails, on Metal3 through the rows' middles
box_paint m3 $driver_vss [expr {$row_y(0) - 0.3}] [expr {-$vss_in}] [expr {$row_y(0) + 0.3}]
via via3 [expr {$driver_vss + 0.1}] [expr {$row_y(0) - 0.3}] [expr {$driver_vss + 0.9}] [expr {$row_y(0) + 0.3}]
via via3 [expr {-$vss_out + 0.1}] [expr {$row_y(0) - 0.3}] [expr {-$vss_in - 0.1}] [expr {$row_y(0) + 0.3}]
via via3 [expr {-$vss_rail - 0.9}] [expr {$row_y(0) - 0.3}] [expr {-$vss_rail - 0.1}] [expr {$row_y(0) + 0.3}]
box_paint m3 $driver_vdd [expr {$row_y(1) - 0.3}] [expr {-$vdd_in}] [expr {$row_y(1) + 0.3}]
via via3 [expr {$driver_vdd + 0.1}] [expr {$row_y(1) - 0.3}] [expr {$driver_vdd + 0.9}] [expr {$row_y(1) + 0.3}]
via via3 [expr {-$vdd_out + 0.1}] [expr {$row_y(1) - 0.3}] [expr {-$vdd_in - 0.1}] [expr {$row_y(1) + 0.3}]

# Tail
# Four tail fingers groups in two mirrored rows share one gate line a row; the
# gate spine runs down the centre line on Metal4 to the filter and the resistor.
set tail_x [expr {5.0 + [half $tailfet]}]
foreach {tag cy} {a -7.5 b -15.0} {
    set sl [mos_place xtail_${tag}p $tailfet -$tail_x $cy n ring]
    set sr [mos_place xtail_${tag}n $tailfet $tail_x $cy h ring]
    lassign [dict get $sl gate] x1 y1 x2 y2
    lassign [dict get $sr gate] x3 - x4 -
    box_paint m2 $x2 $y1 $x3 $y2
    via_stack 2 4 -0.4 $y1 0.4 $y2
    set gate_top [expr {max([info exists gate_top] ? $gate_top : -1e9, $y2)}]
    lassign [dict get $sl drain] x1 y1 x2 y2
    box_paint m3 $x2 $y1 [expr {-$x2}] $y2
    box_mirror m3 [expr {-$tail_rail - 1.0}] $y1 $x1 $y2
    via_mirror via3 [expr {-$tail_rail - 0.9}] $y1 [expr {-$tail_rail - 0.1}] $y2
    lassign [dict get $sl source] x1 y1 x2 y2
    box_mirror m2 [expr {-$vdd_rail - 1.0}] $y1 $x1 $y2
    via_mirror via2 [expr {-$vdd_rail - 0.9}] $y1 [expr {-$vdd_rail - 0.1}] $y2
    via_mirror via3 [expr {-$vdd_rail - 0.9}] $y1 [expr {-$vdd_rail - 0.1}] $y2
}

# Mirror diode and the fast-settle switch
set cy -23.0
set fast_x 10.0
set mirror_straps [mos_place xmirror $mirrorfet -$fast_x $cy n ring]
set fast_straps [mos_place xfast $fastfet $fast_x $cy n bar]
lassign [dict get $mirror_straps drain] x1 y1 x2 y2
lassign [dict get $fast_straps drain] x3 y3 x4 y4
set ybias1 [expr {max($y1, $y3) + 0.1}]
set ybias2 [expr {min($y2, $y4) - 0.1}]
pin ibias m3 $x2 $ybias1 $x3 $ybias2
# diode: drain up to its gate on the left
lassign [dict get $mirror_straps gate] gx1 gy1 gx2 gy2
set xt [expr {$x1 - 1.4}]
box_paint m3 $xt $y1 $x1 $y2
box_paint m3 $xt $y1 [expr {$xt + 0.8}] $gy2
box_paint m2 $xt $gy1 $gx1 $gy2
via via2 [expr {$xt + 0.1}] $gy1 [expr {$xt + 0.7}] $gy2
lassign [dict get $mirror_straps source] x1 y1 x2 y2
box_paint m2 [expr {-$vdd_rail - 1.0}] $y1 $x1 $y2
via_stack 2 4 [expr {-$vdd_rail - 0.9}] $y1 [expr {-$vdd_rail - 0.1}] $y2
# switch: source to the gate spine, gate to its port
lassign [dict get $fast_straps source] x1 y1 x2 y2
box_paint m2 -0.5 $y1 $x1 $y2
via_stack 2 4 -0.4 $y1 0.4 $y2
lassign [dict get $fast_straps gate] x1 y1 x2 y2
pin bias_fast m2 $x2 $y1 [expr {$x2 + 3.0}] $y2
# Substrate tie beside the switch, whose own diffusion otherwise lies over 20 um
# from the nearest tie (the pair's ring; latch-up rule LU.b); Metal1 out to the vss rail
# The tie spans the switch cell's height, 0.9 um clear of it (room for the implant edges),
# 0.9 um wide for two columns of contacts; the strap to the rail is 0.4 um of Metal1
lassign [dict get $fastfet bbox] - fy1 fx2 fy2
set tie_x [expr {$fast_x + $fx2 + 0.9}]
set tie_y1 [expr {$cy + $fy1}]
set tie_y2 [expr {$cy + $fy2}]
box_paint psd $tie_x $tie_y1 [expr {$tie_x + 0.9}] $tie_y2
box_paint psc [expr {$tie_x + 0.2}] [expr {$tie_y1 + 0.2}] [expr {$tie_x + 0.7}] [expr {$tie_y2 - 0.2}]
box_paint m1 [expr {$tie_x + 0.15}] [expr {$tie_y1 + 0.15}] [expr {$tie_x + 0.75}] [expr {$tie_y2 - 0.15}]
box_paint m1 [expr {$tie_x + 0.15}] [expr {$tie_y1 + 0.15}] [expr {$vss_rail + 1.0}] [expr {$tie_y1 + 0.55}]
via_stack 1 4 [expr {$vss_rail + 0.1}] [expr {$tie_y1 + 0.15}] [expr {$vss_rail + 0.9}] [expr {$tie_y1 + 0.55}]

# Resistor, upright left of the filter; its body sits on the substrate (vss)
# The PCell's ends are Metal1 pads 0.28 um outside the 135 um body.
set res_x -46.0
set res_y0 [expr {-23.0 - 135.28}]
place xres kdc_dco_rhigh [expr {$res_x - 0.25}] $res_y0
set r1 [expr {$res_y0 + 135.28}]
set r2 [expr {$res_y0 - 0.28}]
via via1 [expr {$res_x - 0.1}] [expr {$r1 - 0.1}] [expr {$res_x + 0.1}] [expr {$r1 + 0.1}]
via via1 [expr {$res_x - 0.1}] [expr {$r2 - 0.1}] [expr {$res_x + 0.1}] [expr {$r2 + 0.1}]
# top end to the diode
box_paint m2 [expr {$res_x - 0.2}] [expr {$r1 - 0.15}] [expr {$xt + 0.8}] [expr {$r1 + 0.15}]
via via2 [expr {$xt + 0.1}] [expr {$r1 - 0.15}] [expr {$xt + 0.7}] [expr {$r1 + 0.15}]
box_paint m3 $xt [expr {$r1 - 0.15}] [expr {$xt + 0.8}] $ybias2
# bottom end to the gate spine
box_paint m2 [expr {$res_x - 0.2}] [expr {$r2 - 0.15}] 0.5 [expr {$r2 + 0.15}]
via_stack 2 4 -0.4 [expr {$r2 - 0.15}] 0.4 [expr {$r2 + 0.15}]
set bottom [expr {$r2 - 1.0}]

# Gate filter: four capacitors in a square, top plates on the gate, bottom plates on vdd
set filter_top -25.0
foreach {x y} {-20.6 -45.6 20.6 -45.6 -20.6 -86.8 20.6 -86.8} {
    place xfilter[incr filter_n] $mim(filter) $x $y
}
box_paint m6 -40.4 -106.6 40.4 -25.8
box_paint m6 -1.6 -26.0 1.6 -22.3
box_paint m5 -1.0 -24.2 1.0 -22.8
via via4 -0.9 -24.1 0.9 -22.9
via via5 -0.7 -23.9 0.7 -23.1
via_mirror via4 [expr {-$vdd_rail - 0.9}] -100.0 [expr {-$vdd_rail - 0.1}] -30.0
box_paint m4 -0.5 [expr {$r2 - 0.2}] 0.5 $gate_top

# Tail capacitor over the right tail fingers: top plate to the tail rail, bottom plate to vss
set tc_x 19.0
set tc_y -13.75
place xtailcap $mim(tailcap) $tc_x $tc_y
box_paint m6 [expr {$tc_x + 9.0}] -9.0 [expr {$tail_rail + 1.8}] -7.0
box_paint m5 [expr {$tail_rail - 0.6}] -9.0 [expr {$tail_rail + 1.6}] -7.0
via via4 [expr {$tail_rail + 0.1}] -8.9 [expr {$tail_rail + 0.9}] -7.1
via via5 [expr {$tail_rail - 0.4}] -8.7 [expr {$tail_rail + 1.4}] -7.3
box_paint m5 [expr {$tc_x + 10.0}] -22.0 [expr {$vss_rail + 1.2}] -20.0
via via4 [expr {$vss_rail + 0.1}] -21.9 [expr {$vss_rail + 0.9}] -20.1

# Long rails
box_mirror m4 [expr {-$tail_rail - 1.0}] -17.5 -$tail_rail 20.0
box_mirror m4 [expr {-$vss_rail - 1.0}] $bottom -$vss_rail [expr {$bank_y1 + 2.0}]
box_mirror m4 [expr {-$vdd_rail - 1.0}] -107.0 -$vdd_rail 22.0
# vdd bus over the core, joining the tail's and the coarse rows' vdd rails
box_paint m5 [expr {-$vdd_rail - 1.0}] 20.6 [expr {$vdd_rail + 1.0}] 22.0
via_mirror via4 [expr {-$vdd_rail - 0.9}] 20.7 [expr {-$vdd_rail - 0.1}] 21.9
via_mirror via4 [expr {-$vdd_out + 0.1}] 20.7 [expr {-$vdd_in - 0.1}] 21.9
# vss buses above the banks and below the resistor, joining the two sides by metal
foreach {y1 y2} [list [expr {$bank_y1 + 0.6}] [expr {$bank_y1 + 2.0}] $bottom [expr {$bottom + 1.4}]] {
    box_paint m5 [expr {-$vss_rail - 1.0}] $y1 [expr {$vss_rail + 1.0}] $y2
    via_mirror via4 [expr {-$vss_rail - 0.9}] [expr {$y1 + 0.1}] [expr {-$vss_rail - 0.1}] [expr {$y2 - 0.1}]
}
# fixed capacitors' bottom plates on the vss rails too
via_mirror via4 [expr {-$vss_rail - 0.9}] [expr {$fixed_y - 0.9}] [expr {-$vss_rail - 0.1}] [expr {$fixed_y + 0.9}]
pin vdd m5 -1.0 20.6 1.0 22.0
pin vss m4 [expr {-$vss_rail - 1.0}] [expr {$bank_y1 - 1.0}] -$vss_rail $bank_y1

# Trunks
box_mirror m4 -$trunk_out -3 -$trunk_in $bank_y1
pin outp m4 -$trunk_out [expr {$bank_y1 - 1.0}] -$trunk_in $bank_y1
pin outn m4 $trunk_in [expr {$bank_y1 - 1.0}] $trunk_out $bank_y1

# Write the layout
foreach item $vias {box_paint {*}$item}
select top cell
puts "kdc_dco: [box values] um"
save kdc_dco
foreach cell [cellname list children kdc_dco] {
    if {[cellname list readonly $cell] ne "1"} {
        load $cell
        save $cell
    }
}
load kdc_dco
gds write kdc_dco.gds
puts "wrote build/layout/kdc_dco.gds"
quit -noprompt
