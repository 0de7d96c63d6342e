# SETTINGS
# Run from the project root after make netlist. LAYOUT_CELLS picks the cells to draw
# (default drico_combiner) and LAYOUT_DIR the output folder.

set script_dir [file dirname [file normalize [info script]]]
set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
set netlist_dir build/netlist
set cells {drico_combiner}
if {[info exists env(LAYOUT_CELLS)]} {set cells $env(LAYOUT_CELLS)}
file mkdir $out_dir

# Fixed seed for repeatable GDS writes, as the kit's magicrc advises
random seed 20261225
units microns
drc off

# Generator settings for every MOS, with one finger and no guard ring, vias, labels or gate contacts
set mos_base {nf 1 m 1 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0}

# Gate edge to source or drain contact centre, and gate edge to poly contact centre,
# as the generator draws them
set contact_offset 0.19
set poly_contact_offset 0.22

# GEOMETRY

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# A straight strap of the given width along x or y, ends extended by half the width
proc strap {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack from metal 'from' up to metal 'to'. Pads are 0.4 um square, so that a pad alone
# on metal 2 to 5 still meets the minimum area.
proc via {x y {from 1} {to 2}} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x y} {
    global port_index
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr port_index]
    switch $name {
        VDDIO {port use power}
        VSS {port use ground}
        default {port use signal}
    }
}

# DEVICES

proc box_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# One generator cell for each distinct parameter set. Returns the cell, the centre of its gate
# or resistor body in the cell's own coordinates, and for a resistor its two end contacts
# relative to that centre (an odd number of snake segments puts one end in each half).
proc generated_cell {type params} {
    global generated drawing
    set key [list $type $params]
    if {[info exists generated($key)]} {return $generated($key)}

    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$params
    set cell [instance list celldef scratch]
    select cell scratch
    delete

    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    switch -glob $type {
        *nmos {select area hvnfet}
        *pmos {select area hvpfet}
        rppd {select area pres}
    }
    lassign [box_centre [select bbox]] cx cy
    set ends {}
    if {$type eq "rppd"} {
        set half_width [expr {[dict get $params w] / 2.0}]
        foreach {low high} [list $y1 $cy $cy $y2] {
            box values ${x1}um ${low}um ${x2}um ${high}um
            select area pc
            lassign [select bbox] px1 py1 px2 py2
            set ex [expr {($px1 + $px2) / 2.0}]
            set ey [expr {($py1 + $py2) / 2.0}]
            lappend ends [list [expr {$ex - $cx}] [expr {$ey - $cy}]]
            mend_snake_end $ex $py1 $py2 $half_width $y1 $y2
        }
    }
    select clear
    load $drawing

    set generated($key) [list $cell [list $cx $cy] $ends]
    return $generated($key)
}

# The snake rppd leaves 0.13 um of poly out between its last segment and that segment's end
# contact, which opens the resistor. Poly is painted over any such gap in the generated cell.
proc mend_snake_end {x contact_bottom contact_top half_width y1 y2} {
    box values [expr {$x - $half_width}]um ${y1}um [expr {$x + $half_width}]um ${y2}um
    select area pres
    lassign [select bbox] bx1 by1 bx2 by2
    set head_bottom [expr {$contact_bottom - 0.07}]
    set head_top [expr {$contact_top + 0.07}]
    if {$head_bottom > $by2} {
        box values [expr {$x - $half_width}]um ${by2}um [expr {$x + $half_width}]um ${head_bottom}um
        paint poly
    } elseif {$head_top < $by1} {
        box values [expr {$x - $half_width}]um ${head_top}um [expr {$x + $half_width}]um ${by1}um
        paint poly
    }
}

# Places a generated device with its gate (or body) centre at x, y. Returns the resistor's end
# contacts, lower end first, as points in the drawing.
proc device {name type x y args} {
    global mos_base
    if {$type eq "rppd"} {
        set params $args
    } else {
        set params [dict merge $mos_base $args]
    }
    lassign [generated_cell $type $params] cell centre ends
    lassign $centre cx cy
    box values 0 0 0 0
    getcell $cell child ${cx}um ${cy}um parent [on_grid $x]um [on_grid $y]um
    identify $name
    select clear
    set points {}
    foreach end $ends {
        lappend points [list [expr {$x + [lindex $end 0]}] [expr {$y + [lindex $end 1]}]]
    }
    return $points
}

# Two equal devices mirrored about x = axis, each gate centre a distance 'offset' from it
proc pair {names type axis offset y args} {
    lassign $names left right
    device $left $type [expr {$axis - $offset}] $y {*}$args
    device $right $type [expr {$axis + $offset}] $y {*}$args
}

# Poly from a lower gate end to an upper one, as a shared gate across the channel
proc poly_bridge {x y1 y2 {width 0.4}} {
    rect poly [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# TIES

# Substrate tie strip (hv P+) under a metal 1 rail wider than the strip
proc substrate_tie {x1 x2 y {rail 0.6}} {
    rect hvpsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect hvpsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.07}] [expr {$y - $rail / 2.0}] [expr {$x2 + 0.07}] [expr {$y + $rail / 2.0}]
}

# N-well tie strip (hv N+) under its rail. The caller paints the well.
proc well_tie {x1 x2 y {rail 0.6}} {
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect hvnsc $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.07}] [expr {$y - $rail / 2.0}] [expr {$x2 + 0.07}] [expr {$y + $rail / 2.0}]
}

# Device sizes from the netlist that xschem writes, so that the drawing follows the schematic
proc netlist_sizes {path} {
    set sizes [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {![regexp -nocase {^X(M\d+)\s} $line -> name]} continue
        foreach key {w l ng} {
            if {[regexp -nocase "\\s$key=(\[0-9.eE+-\]+)(u?)" $line -> value unit]} {
                dict set sizes $name $key [expr {$unit eq "" && $key ne "ng" ? $value * 1e6 : $value}]
            }
        }
        if {[dict get $sizes $name ng] != 1} {error "$name has ng > 1, which the drawing does not handle"}
    }
    close $file
    return $sizes
}

# Source or drain contact centre of a device with its gate at x, on the given side (-1 or 1)
proc contact_x {x l side} {
    global contact_offset
    return [expr {$x + $side * ($l / 2.0 + $contact_offset)}]
}

# COMBINER
# Stage A's side is drawn at x < 0 and stage B's as its mirror image. Rows from the bottom:
# VSS rail on the substrate tie, NMOS with their diffusion tops at y = 0 and gates contacted
# above, a channel with the A and B tracks in metal 2, PMOS with their diffusion bottoms at
# y = channel and gates contacted below, VDDIO rail on the n-well tie. Each latch and inverter
# PMOS gate is joined to the NMOS gate below it by poly across the channel.

proc draw_combiner {sizes} {
    global contact_offset poly_contact_offset
    foreach name {M1 M2 M3 M4 M9 M10} {
        lassign [list [dict get $sizes $name w] [dict get $sizes $name l]] w($name) l($name)
    }
    if {$w(M1) != $w(M2) || $w(M3) != $w(M4)} {
        error "each latch device must be as wide as its starving device to share a contact"
    }

    set channel 3.2
    set track_a 1.95
    set track_b 1.25
    set node_spacing 0.9                 ;# inverter source to latch output, metal edge to edge
    set vss_y [expr {-max($w(M10), $w(M1)) - 0.7}]
    set vddio_y [expr {$channel + max($w(M9), $w(M3)) + 0.9}]

    # Columns of the left half, as distances from the axis
    set inverter_x 1.0
    set inverter_reach [expr {max($l(M10), $l(M9)) / 2.0 + $contact_offset}]
    set latch_reach [expr {max($l(M1), $l(M3)) / 2.0 + $contact_offset}]
    set latch_x [expr {$inverter_x + $inverter_reach + 0.26 + $node_spacing + $latch_reach}]
    set starve_n_x [expr {[contact_x $latch_x $l(M1) 1] + $l(M2) / 2.0 + $contact_offset}]
    set starve_p_x [expr {[contact_x $latch_x $l(M3) 1] + $l(M4) / 2.0 + $contact_offset}]
    set edge [expr {max([contact_x $starve_n_x $l(M2) 1], [contact_x $starve_p_x $l(M4) 1]) + 0.6}]

    # Squaring inverters, YB from A on the left and Y from B on the right
    pair {M10 M12} sg13_hv_nmos 0 $inverter_x [expr {-$w(M10) / 2.0}] w $w(M10) l $l(M10)
    pair {M9 M11} sg13_hv_pmos 0 $inverter_x [expr {$channel + $w(M9) / 2.0}] w $w(M9) l $l(M9)

    # Latch input devices, stacked on their starving devices through a shared contact
    set n_y [expr {-$w(M1) / 2.0}]
    set p_y [expr {$channel + $w(M3) / 2.0}]
    pair {M1 M5} sg13_hv_nmos 0 $latch_x $n_y w $w(M1) l $l(M1)
    pair {M3 M7} sg13_hv_pmos 0 $latch_x $p_y w $w(M3) l $l(M3)
    pair {M2 M6} sg13_hv_nmos 0 $starve_n_x $n_y w $w(M2) l $l(M2) topc 1
    pair {M4 M8} sg13_hv_pmos 0 $starve_p_x $p_y w $w(M4) l $l(M4) botc 1

    foreach side {-1 1} {
        set inner [expr {-$side}]
        set inv [expr {$side * $inverter_x}]
        set lat [expr {$side * $latch_x}]
        set sn [expr {$side * $starve_n_x}]
        set sp [expr {$side * $starve_p_x}]
        # This side's latch output is on its own track, the other side's on the other track
        if {$side < 0} {
            set own_track $track_a
            set other_track $track_b
        } else {
            set own_track $track_b
            set other_track $track_a
        }

        # Shared gates across the channel
        poly_bridge $inv 0.1 [expr {$channel - 0.1}] [expr {min($l(M10), $l(M9))}]
        poly_bridge $lat 0.1 [expr {$channel - 0.1}] [expr {min($l(M1), $l(M3))}]

        # Inverter output, NMOS drain to PMOS drain
        set drain_n [contact_x $inv $l(M10) $inner]
        set drain_p [contact_x $inv $l(M9) $inner]
        rect m1 [expr {min($drain_n, $drain_p) - 0.145}] [expr {-$w(M10) / 2.0}] \
            [expr {max($drain_n, $drain_p) + 0.145}] [expr {$channel + $w(M9) / 2.0}]

        # Latch output, which drives this side's inverter gate and the other latch's gate
        set drain_n [contact_x $lat $l(M1) $inner]
        set drain_p [contact_x $lat $l(M3) $inner]
        set node_x [expr {($drain_n + $drain_p) / 2.0}]
        rect m1 [expr {min($drain_n, $drain_p) - 0.145}] $n_y [expr {max($drain_n, $drain_p) + 0.145}] $p_y
        set gate_x [expr {$inv + $side * 0.25}]
        poly_contact $gate_x $own_track
        strap m1 $node_x $own_track $gate_x $own_track
        via $node_x $own_track

        # Latch gate from the other side's node
        set latch_gate_x [expr {$lat + $side * 0.25}]
        set latch_via_x [expr {$lat + $side * 0.75}]
        poly_contact $latch_gate_x $other_track
        strap m1 $latch_gate_x $other_track $latch_via_x $other_track
        via $latch_via_x $other_track

        # Sources to the rails
        set source [contact_x $inv $l(M10) $side]
        strap m1 $source [expr {-$w(M10) / 2.0}] $source $vss_y 0.26
        set source [contact_x $inv $l(M9) $side]
        strap m1 $source [expr {$channel + $w(M9) / 2.0}] $source $vddio_y 0.26
        # The starving sources leave away from their gate contacts, starting 0.05 um past the
        # contact centre so that the strap end keeps 0.18 um from the gate contact metal.
        set source [contact_x $sn $l(M2) $side]
        strap m1 $source [expr {$n_y - 0.05}] $source $vss_y 0.26
        set source [contact_x $sp $l(M4) $side]
        strap m1 $source [expr {$p_y + 0.05}] $source $vddio_y 0.26

        # Stack nodes have no wire, so their contact metal is widened to the minimum area
        set stack [contact_x $lat $l(M1) $side]
        rect m1 [expr {$stack - 0.3}] [expr {$n_y - 0.08}] [expr {$stack + 0.3}] [expr {$n_y + 0.08}]
        set stack [contact_x $lat $l(M3) $side]
        rect m1 [expr {$stack - 0.3}] [expr {$p_y - 0.08}] [expr {$stack + 0.3}] [expr {$p_y + 0.08}]

        # Starving gates, NMOS to VDDIO and PMOS to VSS, on metal 3 over the rows
        set riser_y 0.6
        strap m1 $sn $poly_contact_offset $sn $riser_y 0.4
        via $sn $riser_y 1 3
        strap m3 $sn $riser_y $sn $vddio_y
        via $sn $vddio_y 1 3
        set riser_y [expr {$channel - 0.65}]
        strap m1 $sp [expr {$channel - $poly_contact_offset}] $sp $riser_y 0.4
        via $sp $riser_y 1 3
        strap m3 $sp $riser_y $sp $vss_y
        via $sp $vss_y 1 3
    }

    # Each track runs from its own edge to the far latch gate, so A and B carry equal metal
    set reach [expr {$latch_x + 0.75 + 0.2}]
    strap m2 -$edge $track_a $reach $track_a
    strap m2 -$reach $track_b $edge $track_b

    # Rails and ties
    substrate_tie -$edge $edge $vss_y
    well_tie -$edge $edge $vddio_y
    rect nwell -[expr {$edge + 0.7}] [expr {$channel - 0.62}] [expr {$edge + 0.7}] [expr {$vddio_y + 0.9}]

    # Ports
    set out_x [contact_x $inverter_x $l(M10) -1]
    pin YB m1 -$out_x [expr {$channel / 2.0}]
    pin Y m1 $out_x [expr {$channel / 2.0}]
    pin A m2 -$edge $track_a
    pin B m2 $edge $track_b
    pin VDDIO m1 0 [expr {$vddio_y + 0.225}]
    pin VSS m1 0 [expr {$vss_y - 0.225}]
}

# PRIMITIVES FOR THE STAGES
# Not part of drico_core yet. They are drawn on their own test cell (LAYOUT_CELLS=drico_primitives).

# Gate bus on the row of generator poly contacts. It is exactly as tall as their metal, because
# a taller bus comes within 0.18 um of the source and drain via metal.
proc gate_bus {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# Metal 3 tracks over a row of fingers, one via stack on each contact of the track's net
proc contact_tracks {start pitch nets tracks} {
    set index 0
    foreach net $nets {
        if {[dict exists $tracks $net]} {
            via [expr {$start + $index * $pitch}] [dict get $tracks $net] 2 3
        }
        incr index
    }
    set last [expr {$start + ([llength $nets] - 1) * $pitch}]
    dict for {net y} $tracks {strap m3 $start $y $last $y}
}

# Interdigitated hv NMOS pair. Each letter of 'pattern' is two fingers that share their drain,
# with sources between letters and at both ends. A dummy at each end has its gate and outer
# contact on the source, so it is shorted. Gates of A are contacted above and those of B below.
# Returns the x range of the contacts.
proc nmos_pair {prefix x y w l pattern} {
    global contact_offset poly_contact_offset
    set pitch [expr {$l + 2 * $contact_offset}]
    set fingers [expr {2 * [string length $pattern] + 2}]
    set start [expr {$x - ($fingers - 1) * $pitch / 2.0}]
    set names [list D]
    set nets [list S S]
    foreach letter [split $pattern ""] {
        lappend names $letter $letter
        lappend nets $letter S
    }
    lappend names D
    lappend nets S

    set index 0
    foreach name $names {
        set gx [expr {$start + $index * $pitch}]
        set contact [expr {$name eq "A" ? "topc" : "botc"}]
        device ${prefix}$name$index sg13_hv_nmos $gx $y w $w l $l $contact 1 viasrc 100 viadrn 100
        incr index
    }

    set gate_y [expr {$w / 2.0 + $poly_contact_offset}]
    set pc_reach [expr {$l / 2.0 - 0.02}]
    set a_first [expr {$start + $pitch}]
    set a_last [expr {$start + ($fingers - 2) * $pitch}]
    gate_bus [expr {$a_first - $pc_reach}] [expr {$a_last + $pc_reach}] [expr {$y + $gate_y}]
    set b_fingers [lsearch -all $names B]
    set b_first [expr {$start + [lindex $b_fingers 0] * $pitch}]
    set b_last [expr {$start + [lindex $b_fingers end] * $pitch}]
    gate_bus [expr {$b_first - $pc_reach}] [expr {$b_last + $pc_reach}] [expr {$y - $gate_y}]

    set left [expr {$start - $pitch / 2.0}]
    set right [expr {$left + $fingers * $pitch}]
    contact_tracks $left $pitch $nets [dict create S [expr {$y - 0.6}] A $y B [expr {$y + 0.6}]]

    # Dummy gates to the outer contacts
    foreach {gx cx} [list $start $left [expr {$start + ($fingers - 1) * $pitch}] $right] {
        gate_bus [expr {min($gx, $cx) - 0.13}] [expr {max($gx, $cx) + 0.13}] [expr {$y - $gate_y}]
        rect m1 [expr {$cx - 0.13}] [expr {$y - $gate_y}] [expr {$cx + 0.13}] [expr {$y - $w / 2.0 + 0.1}]
    }
    return [list $left $right]
}

# PMOS current mirror with reference and output side by side, two fingers each with the drain in
# the middle and sources outside, gates on a common bus above. The reference drain joins the
# bus through a neck between its two gate contacts. Sources and the output drain leave on
# metal 3 tracks. Returns the x range of the contacts.
proc pmos_mirror {prefix x y w l} {
    global contact_offset poly_contact_offset
    set pitch [expr {$l + 2 * $contact_offset}]
    set start [expr {$x - 1.5 * $pitch}]
    foreach index {0 1 2 3} name {R R O O} {
        device $prefix$name$index sg13_hv_pmos [expr {$start + $index * $pitch}] $y w $w l $l topc 1 \
            viasrc 100 viadrn 100
    }

    set gate_y [expr {$y + $w / 2.0 + $poly_contact_offset}]
    set pc_reach [expr {$l / 2.0 - 0.02}]
    gate_bus [expr {$start - $pc_reach}] [expr {$start + 3 * $pitch + $pc_reach}] $gate_y
    set reference_drain [expr {$start + $pitch / 2.0}]
    rect m1 [expr {$reference_drain - 0.13}] [expr {$y + $w / 2.0 - 0.1}] [expr {$reference_drain + 0.13}] $gate_y

    set left [expr {$start - $pitch / 2.0}]
    contact_tracks $left $pitch {S R S O S} [dict create S [expr {$y - 0.6}] O $y]
    return [list $left [expr {$left + 4 * $pitch}]]
}

proc draw_primitives {} {
    global poly_contact_offset

    # NMOS pair, 2/0.45 um fingers, on a substrate tie
    set w 2
    lassign [nmos_pair XP 0 0 $w 0.45 ABBA] left right
    substrate_tie -5 5 -2.5
    set pin_x [expr {$right - 0.4}]
    pin DA m3 $pin_x 0
    pin DB m3 $pin_x 0.6
    pin S m3 $pin_x -0.6
    pin GA m1 0 [expr {$w / 2.0 + $poly_contact_offset}]
    pin GB m1 0 [expr {-$w / 2.0 - $poly_contact_offset}]
    pin VSS m1 -4 -2.725

    # PMOS mirror of 2/1 um fingers in its well. Its sources reach the well tie on metal 1 beside it.
    set y 6
    lassign [pmos_mirror XM 0 $y $w 1] left right
    set tie_y 9.5
    well_tie -4 4 $tie_y
    rect nwell -4.7 4.2 4.7 10.4
    set source_x [expr {$left - 0.8}]
    set source_y [expr {$y - 0.6}]
    strap m3 $left $source_y $source_x $source_y
    via $source_x $source_y 1 3
    strap m1 $source_x $source_y $source_x $tie_y
    pin NR m1 0 [expr {$y + $w / 2.0 + $poly_contact_offset}]
    pin NO m3 [expr {$right - 0.6}] $y
    pin VDDIO m1 -3.5 [expr {$tie_y + 0.225}]

    # rppd of 0.5 x 160 um, the size of the stage's NMOS reference, as a snake of five segments
    # of 31.6 um joined by 0.5 um bends in the generator's substrate ring. The ring's metal is
    # closed, so the ends leave on metal 2 from the generator's end vias.
    lassign [device R1 rppd 10 4 w 0.5 l 31.6 nx 5 snake 1 bar 0 guard 1 vias 1 doports 0] lower upper
    lassign $lower x y
    strap m2 $x $y $x [expr {$y - 1.5}]
    pin RM m2 $x [expr {$y - 1.5}]
    lassign $upper x y
    strap m2 $x $y $x [expr {$y + 1.5}]
    pin RP m2 $x [expr {$y + 1.5}]
}

# RUN

proc draw_cell {top_cell out_dir} {
    global port_index python script_dir netlist_dir drawing
    set port_index 0
    set drawing $top_cell
    cellname create $top_cell
    load $top_cell
    switch $top_cell {
        drico_combiner {draw_combiner [netlist_sizes $netlist_dir/drico_combiner.spice]}
        drico_primitives {draw_primitives}
        default {error "no drawing for cell $top_cell"}
    }

    # Written before Magic's DRC, because gds write after a DRC check of the cell leaves out
    # the pSD over rppd
    set gds $out_dir/$top_cell.gds
    gds write $gds
    # Magic leaves EXTBlock off its poly resistors, so it is added to the written GDS
    puts [exec $python $script_dir/add_extblock.py $gds]

    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    drc off
    puts "DRC $top_cell: $errors Magic errors"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes], first at [lrange [lindex $boxes 0] 0 3]"
    }
    return $errors
}

# Magic carries on after a script error and exits 0, so failures leave through exit 1
set failed 0
foreach top_cell $cells {
    if {[catch {draw_cell $top_cell $out_dir} errors]} {
        puts stderr "layout: $top_cell: $errors"
        set failed 1
    } elseif {$errors > 0} {
        set failed 1
    }
}
if {$failed} {exit 1}
quit -noprompt
