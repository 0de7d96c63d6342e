# SETTINGS
# Run from the project root after make netlist. LAYOUT_DIR and NETLIST_DIR set the output and
# netlist folders.

set script_dir [file dirname [file normalize [info script]]]
set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
set netlist_dir build/netlist
if {[info exists env(NETLIST_DIR)]} {set netlist_dir $env(NETLIST_DIR)}
set stage_netlist $netlist_dir/drico_stage.spice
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

# Labels are drawn in the top cell only. A subcell placed twice would carry the same label
# on two nets of the flattened layout.
set labelled 1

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

# A port label, on a small piece of its metal so that it stays on that layer where the metal
# below belongs to a subcell
proc pin {name layer x y} {
    global port_index labelled
    if {!$labelled} return
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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
# or resistor body in the cell's own coordinates, a resistor's end contacts relative to that
# centre (searched in each segment's lower and upper half), and the cell's outline.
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
    lassign [select bbox] bx1 by1 bx2 by2
    lassign [box_centre [list $bx1 $by1 $bx2 $by2]] cx cy
    set ends {}
    if {$type eq "rppd"} {
        set half_width [expr {[dict get $params w] / 2.0}]
        set columns [dict get $params nx]
        set pitch [expr {$columns > 1 ? ($bx2 - $bx1 - 2 * $half_width) / ($columns - 1) : 0}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$bx1 + $half_width + $column * $pitch}]
            foreach {low high} [list $y1 $cy $cy $y2] {
                box values [expr {$x - $half_width}]um ${low}um [expr {$x + $half_width}]um ${high}um
                select clear
                select area pc
                lassign [select bbox] px1 py1 px2 py2
                if {$px2 - $px1 < 0.1} continue
                set ex [expr {($px1 + $px2) / 2.0}]
                set ey [expr {($py1 + $py2) / 2.0}]
                lappend ends [list [expr {$ex - $cx}] [expr {$ey - $cy}]]
                mend_snake_end $ex $py1 $py2 $half_width $y1 $y2
            }
        }
    }
    select clear
    load $drawing

    set generated($key) [list $cell [list $cx $cy] $ends \
        [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]]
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

# Places a generated MOS with its gate centre at x, y
proc device {name type x y args} {
    global mos_base
    lassign [generated_cell $type [dict merge $mos_base $args]] cell centre
    lassign $centre cx cy
    box values 0 0 0 0
    getcell $cell child ${cx}um ${cy}um parent [on_grid $x]um [on_grid $y]um
    identify $name
    select clear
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

# NETLISTS

# Nodes, model and sizes of every device of a subcircuit netlist, by name without the X
proc netlist_devices {path} {
    set devices [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set line [lindex [split $line ";"] 0]
        if {![regexp -nocase {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set nodes {}
        set entry [dict create ng 1]
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=([0-9.eE+-]+)(u?)$} $word -> key value unit]} {
                if {$unit eq "" && $key in {w l}} {set value [expr {$value * 1e6}]}
                dict set entry $key $value
            } else {
                lappend nodes $word
            }
        }
        dict set entry model [lindex $nodes end]
        dict set entry nodes [lrange $nodes 0 end-1]
        dict set devices $name $entry
    }
    close $file
    return $devices
}

proc part {name key} {
    global devices
    if {![dict exists $devices $name]} {error "$name is not in the stage netlist"}
    return [dict get $devices $name $key]
}

proc finger_width {name} {
    return [expr {double([part $name w]) / [part $name ng]}]
}

proc fingers {name} {
    return [part $name ng]
}

# ROWS
# A row lists contacts and fingers from left to right. A single word is the net of a source or
# drain contact, {DEVICE t} or {DEVICE b} is one finger of DEVICE with its gate contacted on top
# or at the bottom, {dummy t L} is a dummy finger sized like its neighbour with its gate tied to
# the contact on its left (L) or right (R), and |GAP breaks the diffusion for GAP um between
# contact centres. Every finger is checked against the nodes of its device in the netlist.

proc row {id x y spec} {
    global contact_offset poly_contact_offset rows drawn

    # Dummies take the size of the finger beside them
    set items {}
    foreach item $spec {
        if {[string index $item 0] eq "|"} {
            set gap [string range $item 1 end]
            lappend items [list gap [expr {$gap eq "" ? 1.0 : $gap}]]
        } elseif {[llength $item] == 1} {
            lappend items [list contact $item]
        } else {
            lappend items [list finger {*}$item]
        }
    }
    set model ""
    foreach item $items {
        if {[lindex $item 0] eq "finger" && [lindex $item 1] ne "dummy"} {
            set model [part [lindex $item 1] model]
            break
        }
    }
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {[lindex $item 0] ne "finger" || [lindex $item 1] ne "dummy"} continue
        foreach other [list [expr {$index + 2}] [expr {$index - 2}]] {
            set near [lindex $items $other]
            if {[lindex $near 0] eq "finger" && [lindex $near 1] ne "dummy"} {
                lset items $index [list dummy [lindex $item 2] [lindex $item 3] \
                    [finger_width [lindex $near 1]] [part [lindex $near 1] l]]
                break
            }
        }
    }

    # Fingers and contacts
    set cx $x
    set contacts {}
    set placed {}
    set number 0
    foreach item $items {
        switch [lindex $item 0] {
            gap {set cx [expr {$cx + [lindex $item 1]}]}
            contact {lappend contacts [list $cx [lindex $item 1] 0]}
            finger - dummy {
                if {[lindex $item 0] eq "dummy"} {
                    lassign $item - side tie w l
                    set name dummy
                    set gate ""
                } else {
                    lassign $item - name side
                    set w [finger_width $name]
                    set l [part $name l]
                    set gate [lindex [part $name nodes] 1]
                    set tie ""
                    if {[part $name model] ne $model} {error "row $id mixes $model and $name"}
                    dict incr drawn $name
                }
                set gx [expr {$cx + $l / 2.0 + $contact_offset}]
                set contact [expr {$side eq "t" ? "topc" : "botc"}]
                device ${id}_${name}_$number $model $gx $y w $w l $l $contact 1 viasrc 100 viadrn 100
                incr number
                lappend placed [dict create name $name gx $gx w $w l $l side $side gate $gate tie $tie \
                    left [expr {[llength $contacts] - 1}]]
                set cx [expr {$gx + $l / 2.0 + $contact_offset}]
            }
        }
    }

    # Each finger between two contacts of its own drain and source
    set checked {}
    foreach finger $placed {
        set left [dict get $finger left]
        set right [expr {$left + 1}]
        set left_contact [lindex $contacts $left]
        set right_contact [lindex $contacts $right]
        set name [dict get $finger name]
        if {$left < 0 || $right_contact eq ""
            || abs([lindex $right_contact 0] - [lindex $left_contact 0] - [dict get $finger l] - 2 * $contact_offset) > 0.001} {
            error "row $id: finger $name has no contact on both sides"
        }
        set nets [lsort [list [lindex $left_contact 1] [lindex $right_contact 1]]]
        if {$name eq "dummy"} {
            if {[lindex $nets 0] ne [lindex $nets 1]} {error "row $id: a dummy sits between [join $nets { and }]"}
            dict set finger gate [lindex $nets 0]
            dict set finger tie [expr {[dict get $finger tie] eq "L" ? $left : $right}]
        } else {
            lassign [part $name nodes] drain - source
            if {$nets ne [lsort [list $drain $source]]} {error "row $id: $name sits between [join $nets { and }]"}
        }
        foreach index [list $left $right] {
            lset contacts $index 2 [expr {max([lindex $contacts $index 2], [dict get $finger w])}]
        }
        lappend checked $finger
    }

    # Gate buses, one for each side, net and finger width, exactly as tall as the generator's
    # contact metal. Buses of one net at two widths are joined in the diffusion break between them.
    set groups [dict create]
    foreach finger $checked {
        if {[dict get $finger name] eq "dummy"} continue
        dict lappend groups [list [dict get $finger side] [dict get $finger gate] [dict get $finger w]] $finger
    }
    set buses [dict create]
    dict for {key members} $groups {
        lassign $key side gate w
        set gxs {}
        set reach 10
        foreach finger $members {
            lappend gxs [dict get $finger gx]
            set reach [expr {min($reach, [dict get $finger l] / 2.0 - 0.02)}]
        }
        set direction [expr {$side eq "t" ? 1 : -1}]
        set bus_y [expr {$y + $direction * ($w / 2.0 + $poly_contact_offset)}]
        set x1 [expr {[tcl::mathfunc::min {*}$gxs] - $reach}]
        set x2 [expr {[tcl::mathfunc::max {*}$gxs] + $reach}]
        dict lappend buses [list $side $gate] [dict create gxs [lsort -real $gxs] y $bus_y x1 $x1 x2 $x2 \
            direction $direction w $w]
    }
    dict for {key parts} $buses {
        lassign $key side gate
        set parts [lsort -real -command {apply {{a b} {expr {[dict get $a x1] < [dict get $b x1] ? -1 : 1}}}} $parts]
        dict set buses $key $parts
        set x1 [dict get [lindex $parts 0] x1]
        set x2 [dict get [lindex $parts end] x2]
        foreach finger $checked {
            if {[dict get $finger side] eq $side && [dict get $finger gate] ne $gate
                && [dict get $finger gx] > $x1 && [dict get $finger gx] < $x2} {
                error "row $id: gate bus $gate on side $side crosses a gate of [dict get $finger gate]"
            }
        }
        set previous ""
        foreach bus $parts {
            set bx1 [dict get $bus x1]
            set bx2 [dict get $bus x2]
            if {$previous ne ""} {
                set link [expr {([dict get $previous x2] + $bx1) / 2.0}]
                gate_bus [dict get $previous x2] [expr {$link + 0.08}] [dict get $previous y]
                gate_bus [expr {$link - 0.08}] $bx1 [dict get $bus y]
                rect m1 [expr {$link - 0.08}] [dict get $previous y] [expr {$link + 0.08}] [dict get $bus y]
            }
            gate_bus $bx1 $bx2 [dict get $bus y]
            set previous $bus
        }
    }

    # Dummy gates to their outer contact
    foreach finger $checked {
        if {[dict get $finger name] ne "dummy"} continue
        set direction [expr {[dict get $finger side] eq "t" ? 1 : -1}]
        set w [dict get $finger w]
        set bus_y [expr {$y + $direction * ($w / 2.0 + $poly_contact_offset)}]
        set gx [dict get $finger gx]
        set cx [lindex $contacts [dict get $finger tie] 0]
        gate_bus [expr {min($gx, $cx) - 0.13}] [expr {max($gx, $cx) + 0.13}] $bus_y
        rect m1 [expr {$cx - 0.13}] $bus_y [expr {$cx + 0.13}] [expr {$y + $direction * ($w / 2.0 - 0.1)}]
    }

    # Contacts of fingers under 0.45 um are widened to the metal 1 minimum area
    foreach contact $contacts {
        lassign $contact cx net w
        if {$w < 0.45} {rect m1 [expr {$cx - 0.22}] [expr {$y - 0.105}] [expr {$cx + 0.22}] [expr {$y + 0.105}]}
    }

    set rows($id) [dict create y $y contacts $contacts buses $buses \
        x1 [expr {[lindex $contacts 0 0] - 0.15}] x2 [expr {[lindex $contacts end 0] + 0.15}]]
    return $rows($id)
}

# Gate bus on the row of generator poly contacts. It is exactly as tall as their metal, because
# a taller bus comes within 0.18 um of the source and drain via metal.
proc gate_bus {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc row_extent {id} {
    global rows
    return [list [dict get $rows($id) x1] [dict get $rows($id) x2]]
}

# Contact centres of a net in a row, left to right
proc contacts_of {id net} {
    global rows
    set xs {}
    foreach contact [dict get $rows($id) contacts] {
        if {[lindex $contact 1] eq $net} {lappend xs [lindex $contact 0]}
    }
    if {$xs eq ""} {error "row $id has no contact on $net"}
    return $xs
}

proc bus_parts {id side net} {
    global rows
    set key [list $side $net]
    if {![dict exists $rows($id) buses $key]} {error "row $id has no gate bus $net on side $side"}
    return [dict get $rows($id) buses $key]
}

# The part of a gate bus nearest to x
proc bus_at {id side net x} {
    set best ""
    foreach bus [bus_parts $id $side $net] {
        set distance [expr {max([dict get $bus x1] - $x, $x - [dict get $bus x2], 0)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $bus
            set best_distance $distance
        }
    }
    return $best
}

# TRACKS
# Metal 2 and metal 4 run vertically (risers and spines), metal 3 and metal 5 horizontally
# (tracks and buses). Metal 1 is left to the devices, gate buses and rails.

proc reset_lines {} {
    global lines rail_nets
    set lines [dict create]
    array unset rail_nets
}

proc line_point {layer net y x} {
    global lines
    dict lappend lines [list $layer $net [on_grid $y]] $x
}

# Tracks on one layer closer than 0.6 um in y must keep 0.6 um apart in x. Via pads on a track
# closer than a pad and a half are joined at full pad height, because the narrower track between
# them leaves a notch under 0.21 um.
proc draw_lines {} {
    global lines
    set spans [dict create]
    dict for {key xs} $lines {
        dict set spans $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    dict for {key span} $spans {
        lassign $key layer net y
        lassign $span x1 x2
        dict for {other other_span} $spans {
            lassign $other other_layer other_net other_y
            if {$other_layer ne $layer || $other_net eq $net || abs($other_y - $y) > 0.599} continue
            lassign $other_span ox1 ox2
            if {$ox1 < $x2 + 0.6 && $ox2 > $x1 - 0.6} {
                error "$layer track $net at $y meets $other_net at $other_y between [format %.2f [expr {max($x1, $ox1)}]] and [format %.2f [expr {min($x2, $ox2)}]]"
            }
        }
        if {$x2 > $x1} {strap $layer $x1 $y $x2 $y}
        set xs [lsort -real -unique [dict get $lines $key]]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.62} {rect $layer $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]}
        }
    }
}

proc rail {net y} {
    global rail_nets
    set rail_nets([on_grid $y]) $net
}

# Vertical metal 2 between two via pads. A riser shorter than a pad and a half is as wide as
# the pads, because a narrower one leaves a notch under 0.21 um between them.
proc riser {x y1 y2} {
    if {abs($y2 - $y1) < 0.001} return
    strap m2 $x $y1 $x $y2 [expr {abs($y2 - $y1) < 0.62 ? 0.4 : 0.3}]
}

# Joins a point on metal 2 to a track (metal 3) or a rail (metal 1) at y
proc land {net x y} {
    global rail_nets
    if {[info exists rail_nets([on_grid $y])]} {
        if {$rail_nets([on_grid $y]) ne $net} {error "$net lands on the $rail_nets([on_grid $y]) rail"}
        via $x $y 1 2
    } else {
        via $x $y 2 3
        line_point m3 $net $y $x
    }
}

# Every contact of a net in a row to its track or rail at y
proc connect {id net y} {
    global rows
    set row_y [dict get $rows($id) y]
    foreach x [contacts_of $id $net] {
        riser $x $row_y $y
        land $net $x $y
    }
}

# A gate bus to its track or rail at y, through a riser that leaves the bus away from the
# diffusion. 'which' picks the gate by its index among the bus's gates, or L or R takes the bus
# past its last contact on that side, to the middle of a 1.2 um diffusion break, where no
# contact riser runs beside it. Without landing, the riser ends on metal 2 for a spine.
proc gate_exit {id side net which y {landing 1}} {
    set parts [bus_parts $id $side $net]
    switch $which {
        L {
            set bus [lindex $parts 0]
            set x [expr {[dict get $bus x1] - 0.81}]
            gate_bus $x [dict get $bus x1] [dict get $bus y]
        }
        R {
            set bus [lindex $parts end]
            set x [expr {[dict get $bus x2] + 0.81}]
            gate_bus [dict get $bus x2] $x [dict get $bus y]
        }
        default {
            set gxs {}
            foreach bus $parts {lappend gxs {*}[dict get $bus gxs]}
            if {$which eq "mid"} {set which [expr {[llength $gxs] / 2}]}
            set x [lindex $gxs $which]
            set bus [bus_at $id $side $net $x]
        }
    }
    set via_y [expr {[dict get $bus y] + [dict get $bus direction] * 0.2}]
    if {([dict get $bus direction] > 0 && $y < $via_y) || ([dict get $bus direction] < 0 && $y > $via_y)} {
        error "row $id: gate $net leaves away from its track"
    }
    via $x $via_y 1 2
    riser $x $via_y $y
    if {$landing} {land $net $x $y}
    return $x
}

# A diode's drain joins its own gate bus through a metal 1 neck from the contact
proc neck {id side net} {
    global rows
    set y [dict get $rows($id) y]
    foreach contact [dict get $rows($id) contacts] {
        lassign $contact x contact_net w
        if {$contact_net ne $net} continue
        set bus [bus_at $id $side $net $x]
        set direction [dict get $bus direction]
        set bus_y [dict get $bus y]
        gate_bus [expr {min($x - 0.13, [dict get $bus x1])}] [expr {max($x + 0.13, [dict get $bus x2])}] $bus_y
        rect m1 [expr {$x - 0.13}] $bus_y [expr {$x + 0.13}] [expr {$y + $direction * ($w / 2.0 - 0.1)}]
    }
}

# Vertical metal 4 through the points given as {kind y}: t a metal 3 track, b a metal 5 bus,
# r a metal 1 rail, c a riser or resistor end on metal 2. A c point joins no track, so that
# two sections can use the same height for one net.
proc spine {net x points} {
    set ys {}
    foreach {kind y} $points {
        lappend ys $y
        switch $kind {
            t {via $x $y 3 4; line_point m3 $net $y $x}
            b {via $x $y 4 5; line_point m5 $net $y $x}
            r {via $x $y 1 4}
            c {via $x $y 2 4}
            default {error "spine $net: unknown point kind $kind"}
        }
    }
    set ys [lsort -real -unique $ys]
    if {[llength $ys] > 1} {strap m4 $x [lindex $ys 0] $x [lindex $ys end]}
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 0.62} {rect m4 [expr {$x - 0.2}] $a [expr {$x + 0.2}] $b}
    }
}

# STAGE HELPERS

# x of 'count' spines at the spine pitch from x
proc gutter {x count} {
    set xs {}
    for {set index 0} {$index < $count} {incr index} {lappend xs [expr {$x + 0.8 * $index}]}
    return $xs
}

proc rows_right {ids} {
    set right -1e9
    foreach id $ids {set right [expr {max($right, [lindex [row_extent $id] 1])}]}
    return $right
}

proc rows_left {ids} {
    set left 1e9
    foreach id $ids {set left [expr {min($left, [lindex [row_extent $id] 0])}]}
    return $left
}

# A supply spine from a section's tracks to both rails of its half, drawn once the outer
# rails are placed
proc power_spine {net x ys} {
    global stage
    dict lappend stage power [list $net $x $ys]
}

proc bus_y {net} {
    global stage
    return [dict get $stage bus $net]
}

# Distance from the first to the last contact of a row sequence, or to the first contact of
# 'net'. A dummy is as long as the finger beside it, as row draws it.
proc row_span {spec {net ""}} {
    global contact_offset
    set span 0
    set count [llength $spec]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $spec $index]
        if {[string index $item 0] eq "|"} {
            set gap [string range $item 1 end]
            set span [expr {$span + ($gap eq "" ? 1.0 : $gap)}]
        } elseif {[llength $item] == 1} {
            if {$item eq $net} {return $span}
        } else {
            set device [lindex $item 0]
            if {$device eq "dummy"} {
                foreach other [list [expr {$index + 2}] [expr {$index - 2}]] {
                    set near [lindex $spec $other]
                    if {[llength $near] > 1 && [lindex $near 0] ne "dummy"} {
                        set device [lindex $near 0]
                        break
                    }
                }
            }
            set span [expr {$span + [part $device l] + 2 * $contact_offset}]
        }
    }
    if {$net ne ""} {error "sequence has no contact on $net"}
    return $span
}

# Every device of the netlist drawn with all its fingers, and nothing else
proc check_drawn {} {
    global devices drawn
    dict for {name entry} $devices {
        set wanted [expr {[dict get $entry model] eq "rppd" ? 1 : [dict get $entry ng]}]
        set found [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}]
        if {$found != $wanted} {error "$name has $wanted fingers in the netlist and $found in the drawing"}
    }
    dict for {name count} $drawn {
        if {![dict exists $devices $name]} {error "$name is drawn but not in the netlist"}
    }
}

# FINGER SEQUENCES

# Fingers of one device alternating between two contact nets, starting on 'first'
proc alternate {device side count first second} {
    set spec [list $first]
    for {set index 0} {$index < $count} {incr index} {
        lappend spec [list $device $side] [expr {$index % 2 ? $first : $second}]
    }
    return $spec
}

# Joins sequences that end and start on the same contact
proc chain {args} {
    set spec [lindex $args 0]
    foreach next [lrange $args 1 end] {
        if {[lindex $spec end] ne [lindex $next 0]} {
            error "cannot chain a sequence ending on [lindex $spec end] to one starting on [lindex $next 0]"
        }
        set spec [concat $spec [lrange $next 1 end]]
    }
    return $spec
}

# Two devices on a common source, interleaved by pairs of fingers that share their drain, in
# the order ABBA repeated. With dummies, a shorted dummy closes each end.
proc interleaved {a side_a b side_b source {dummy_side ""}} {
    if {[fingers $a] != [fingers $b] || [fingers $a] % 2} {
        error "$a and $b need the same even number of fingers"
    }
    set letters [expr {[fingers $a] / 2}]
    set pattern [string range [string repeat ABBA [expr {($letters + 1) / 2}]] 0 [expr {2 * $letters - 1}]]
    set spec [list $source]
    if {$dummy_side ne ""} {lappend spec [list dummy $dummy_side L] $source}
    foreach letter [split $pattern ""] {
        if {$letter eq "A"} {
            set finger [list $a $side_a]
            set drain [lindex [part $a nodes] 0]
        } else {
            set finger [list $b $side_b]
            set drain [lindex [part $b nodes] 0]
        }
        lappend spec $finger $drain $finger $source
    }
    if {$dummy_side ne ""} {lappend spec [list dummy $dummy_side R] $source}
    return $spec
}

# A tail of many unit fingers split over rows. Returns one sequence for each row, each starting
# on the source.
proc tail_rows {device side rows source} {
    set drain [lindex [part $device nodes] 0]
    set total [fingers $device]
    set specs {}
    for {set index 0} {$index < $rows} {incr index} {
        set count [expr {($total * ($index + 1)) / $rows - ($total * $index) / $rows}]
        lappend specs [alternate $device $side $count $source $drain]
    }
    return $specs
}

# A sequence turned round if needed, so that it ends on the given contact
proc ending_on {net spec} {
    if {[lindex $spec end] eq $net} {return $spec}
    if {[lindex $spec 0] eq $net} {return [lreverse $spec]}
    error "sequence has no end on $net"
}

# Widest finger of a sequence
proc row_width {spec} {
    set w 0
    foreach item $spec {
        if {[llength $item] > 1 && [lindex $item 0] ne "dummy"} {
            set w [expr {max($w, [finger_width [lindex $item 0]])}]
        }
    }
    return $w
}

proc drain {device} {
    return [lindex [part $device nodes] 0]
}

# Two one-finger devices with their drains facing across a diffusion break and a shorted dummy
# outside each source, so that each finger has the same neighbours. The dummies sit on the
# source net, which keeps them off the signal nodes.
proc facing {a side_a b side_b source} {
    return [list $source [list dummy $side_a L] $source [list $a $side_a] [drain $a] |1.2 \
        [drain $b] [list $b $side_b] $source [list dummy $side_b R] $source]
}

# A diode and its output device, diode first
proc mirror {diode output side source} {
    if {[fingers $diode] == 1 && [fingers $output] == 1} {
        return [facing $diode $side $output $side $source]
    }
    return [interleaved $diode $side $output $side $source $side]
}

# Two devices on a common source
proc source_pair {a side_a b side_b source} {
    if {[fingers $a] == 1 && [fingers $b] == 1} {
        return [facing $a $side_a $b $side_b $source]
    }
    return [interleaved $a $side_a $b $side_b $source $side_a]
}

# A sequence read from right to left, its dummies still tied to the same contacts
proc reversed {spec} {
    set result {}
    foreach item [lreverse $spec] {
        if {[lindex $item 0] eq "dummy"} {
            set item [list dummy [lindex $item 1] [expr {[lindex $item 2] eq "L" ? "R" : "L"}]]
        }
        lappend result $item
    }
    return $result
}

# RESISTORS
# A stage rppd is a snake of vertical segments in the generator's substrate ring. Magic extracts
# a snake as its segments plus 0.48 um for each bend and 0.4 um for its two heads, so the
# segment length is chosen to give the netlist's length.

proc resistor_params {name segments} {
    set l [part $name l]
    set segment [on_grid [expr {($l - 0.4 - ($segments - 1) * 0.48) / $segments}]]
    # Segments off the 0.01 um grid were extracted 0.23 um longer for each bend
    if {abs($segment * 100 - round($segment * 100)) > 0.001} {
        error "$name: $segments segments of $segment um are off the 0.01 um grid"
    }
    return [list w [part $name w] l $segment nx $segments snake [expr {$segments > 1}] bar 0 guard 1 \
        vias 1 doports 0]
}

# Outline of the ring as {left bottom right top} for a body centred at 0, 0
proc resistor_extent {name segments} {
    return [lindex [generated_cell rppd [resistor_params $name $segments]] 3]
}

# Places the resistor with the lower left corner of its ring at x, y, mirrored left to right if
# asked. Returns its end contacts, and registers a metal 1 strap from its ring down to the outer
# VSS rail.
proc resistor {name segments x y {mirrored 0}} {
    global stage drawn
    dict incr drawn $name
    set params [resistor_params $name $segments]
    lassign [generated_cell rppd $params] cell centre ends extent
    lassign $centre cx cy
    lassign $extent left bottom right top
    set sign [expr {$mirrored ? -1 : 1}]
    set body_x [expr {$mirrored ? $x + $right : $x - $left}]
    set body_y [expr {$y - $bottom}]
    box values 0 0 0 0
    if {$mirrored} {
        getcell $cell h child ${cx}um ${cy}um parent [on_grid $body_x]um [on_grid $body_y]um
    } else {
        getcell $cell child ${cx}um ${cy}um parent [on_grid $body_x]um [on_grid $body_y]um
    }
    identify $name
    select clear
    set points {}
    foreach end $ends {
        lappend points [list [expr {$body_x + $sign * [lindex $end 0]}] [expr {$body_y + [lindex $end 1]}]]
    }
    dict lappend stage ring_ties [list [expr {$body_x - 0.5}] [expr {$body_x + 0.5}] [expr {$y + 0.1}]]
    return [lsort -real -index 1 $points]
}

# A short rppd laid flat in the band, one straight segment with its left end contact at x, y.
# It has no ring, because the band has no room for one. Magic extracts a straight segment at
# its drawn length, without the 0.4 um of a snake's heads. Returns its end contacts, left first.
proc band_resistor {name x y} {
    global drawn
    dict incr drawn $name
    set params [list w [part $name w] l [part $name l] nx 1 snake 0 bar 0 guard 0 vias 1 doports 0]
    lassign [generated_cell rppd $params] cell centre ends
    lassign $centre cx cy
    set reach [expr {abs([lindex $ends 0 1])}]
    set body_x [expr {$x + $reach}]
    box values 0 0 0 0
    getcell $cell 90 child ${cx}um ${cy}um parent [on_grid $body_x]um [on_grid $y]um
    identify $name
    select clear
    return [list [list $x $y] [list [expr {$body_x + $reach}] $y]]
}

# STAGE: REFERENCES AND START-UPS
# RN and RP stand at the outer edge. Every net that leaves the section runs on its own track
# to a spine in the right gutter.

proc draw_references {x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    set segments 10

    # RESISTORS
    set ring_top [expr {$vss_y - 1.2}]
    set x [expr {$x0 + 0.6}]
    set ends {}
    foreach name {RN RP} {
        lassign [resistor_extent $name $segments] left bottom right top
        set ring_y [expr {$ring_top - ($top - $bottom)}]
        dict set ends $name [resistor $name $segments $x $ring_y]
        dict set stage nmos_bottom $name $ring_y
        set x [expr {$x + $right - $left + 0.6}]
    }
    set x [expr {$x + 0.6}]

    # VSS ROW
    set w [finger_width MS3]
    set upper_y [expr {$vss_y - 1.6 - $w / 2.0}]
    set mirror [list PBIAS {MN4 b} VSS]
    for {set index 0} {$index < [fingers MN3]} {incr index} {
        lappend mirror {MN3 b} [expr {$index % 2 ? "VSS" : "pn"}]
    }
    row ref_n1 $x $upper_y [concat $mirror |1.2 [list ps {MS6 b} VSS {MS3 t} ns] |1.2 \
        [list NBIAS {MN1 t} VSS] |1.2 [list np {MS1 t} VSS {MS4 t} PBIAS]]
    neck ref_n1 b pn
    connect ref_n1 VSS $vss_y
    set tracks [dict create ps 1.2 ns 0.6 NBIAS 0 np -0.6 PBIAS -1.2]
    dict for {net offset} $tracks {
        dict set tracks $net [expr {$upper_y + $offset}]
        connect ref_n1 $net [dict get $tracks $net]
    }
    gate_exit ref_n1 t ns 0 [dict get $tracks ns]
    gate_exit ref_n1 t ps 0 [dict get $tracks ps]
    set nb_top [expr {$vss_y - 0.6}]
    gate_exit ref_n1 t nb R $nb_top

    # Channel under the VSS row
    set pn_y [expr {$upper_y - $w / 2.0 - 0.9}]
    set nbias_y [expr {$pn_y - 0.6}]
    set ntail_y [expr {$nbias_y - 0.6}]
    connect ref_n1 pn $pn_y

    # MN2, CN AND MP2
    set w [expr {max([finger_width MN2], [finger_width CN])}]
    set lower_y [expr {$ntail_y - 1.0 - $w / 2.0}]
    row ref_n2 $x $lower_y [list [drain MN2] {MN2 t} nb |1.2 VSS {CN t} VSS]
    gate_exit ref_n2 t NBIAS 0 $nbias_y
    set ntail_x [gate_exit ref_n2 t NTAIL 0 $ntail_y]
    dict set tracks np_lower [expr {$lower_y + 1.2}]
    dict set tracks nb_lower [expr {$lower_y + 0.6}]
    dict set tracks vss_lower [expr {$lower_y - 0.6}]
    connect ref_n2 np [dict get $tracks np_lower]
    connect ref_n2 nb [dict get $tracks nb_lower]
    connect ref_n2 VSS [dict get $tracks vss_lower]
    dict set stage nmos_bottom references [expr {$lower_y - $w / 2.0}]

    # MP2 in its own well, tied to pb
    set w [finger_width MP2]
    set mp2_x [expr {[rows_right ref_n2] + 2.2}]
    row ref_mp2 $mp2_x $lower_y [list pn {MP2 b} pb]
    connect ref_mp2 pn $pn_y
    dict set tracks pb_lower [expr {$lower_y - 1.2}]
    connect ref_mp2 pb [dict get $tracks pb_lower]
    set ptail_y [expr {$lower_y - $w / 2.0 - 1.0}]
    set ptail_x [gate_exit ref_mp2 b PTAIL 0 $ptail_y]
    set tie_x [expr {[lindex [contacts_of ref_mp2 pb] 0] + 1.0}]
    rect hvnsd [expr {$tie_x - 0.22}] [expr {$lower_y - $w / 2.0}] [expr {$tie_x + 0.22}] [expr {$lower_y + $w / 2.0}]
    rect hvnsc [expr {$tie_x - 0.08}] [expr {$lower_y - $w / 2.0 + 0.15}] [expr {$tie_x + 0.08}] [expr {$lower_y + $w / 2.0 - 0.15}]
    rect m1 [expr {$tie_x - 0.15}] [expr {$lower_y - $w / 2.0 + 0.1}] [expr {$tie_x + 0.15}] [expr {$lower_y + $w / 2.0 - 0.1}]
    rect m1 [lindex [contacts_of ref_mp2 pb] 0] [expr {$lower_y - 0.3}] $tie_x [expr {$lower_y + 0.3}]
    set well_left [expr {[lindex [row_extent ref_mp2] 0] - 0.8}]
    set well_right [expr {$tie_x + 1.0}]
    rect nwell $well_left [expr {$lower_y - $w / 2.0 - 0.8}] $well_right [expr {$lower_y + $w / 2.0 + 0.8}]

    # PMOS ROW
    # Long start-up pull-ups over the resistors
    set w [expr {max([finger_width MP1], [finger_width MP3])}]
    set p1_y [expr {$vddio_y + 1.6 + $w / 2.0}]
    set mirror [list NBIAS {MP4 t} VDDIO]
    for {set index 0} {$index < [fingers MP3]} {incr index} {
        lappend mirror {MP3 t} [expr {$index % 2 ? "VDDIO" : "np"}]
    }
    row ref_p1 [expr {$x0 + 0.6}] $p1_y [concat [list ns {MS2 b} VDDIO {MS5 b} ps] |1.2 $mirror |1.2 \
        [list PBIAS {MP1 t} VDDIO]]
    neck ref_p1 t np
    connect ref_p1 VDDIO $vddio_y
    set vss_gate_y [expr {$vddio_y + 0.6}]
    gate_exit ref_p1 b VSS 0 $vss_gate_y
    foreach net {ns NBIAS ps} offset {-0.6 0 0.6} {
        dict set tracks ${net}_upper [expr {$p1_y + $offset}]
        connect ref_p1 $net [expr {$p1_y + $offset}]
    }
    set np_upper [expr {$p1_y + $w / 2.0 + 1.0}]
    set pb_upper [expr {$np_upper + 0.6}]
    set pbias_upper [expr {$pb_upper + 0.6}]
    connect ref_p1 np $np_upper
    connect ref_p1 PBIAS $pbias_upper
    gate_exit ref_p1 t pb R $pb_upper

    # CP
    set w [finger_width CP]
    set p2_y [expr {$pbias_upper + 1.0 + $w / 2.0}]
    row ref_p2 [expr {[lindex [row_extent ref_p1] 1] - [part CP l] - 0.53}] $p2_y [list VDDIO {CP b} VDDIO]
    gate_exit ref_p2 b PBIAS 0 $pbias_upper
    set vddio_upper [expr {$p2_y}]
    connect ref_p2 VDDIO $vddio_upper
    dict set stage pmos_top references [expr {$p2_y + $w / 2.0}]

    # RESISTOR ENDS
    # Both ends of an even snake lie at its foot
    lassign [dict get $ends RN] rn_nb rn_vss
    lassign [dict get $ends RP] rp_vddio rp_pb
    lassign $rn_nb end_x end_y
    land nb $end_x $end_y
    spine nb $end_x [list t $end_y b [bus_y nb]]
    lassign $rn_vss end_x end_y
    dict lappend stage drops [list VSS $end_x $end_y]
    lassign $rp_vddio end_x end_y
    land VDDIO $end_x $end_y
    spine VDDIO $end_x [list t $end_y r $vddio_y]
    lassign $rp_pb end_x end_y
    land pb $end_x $end_y
    spine pb $end_x [list t $end_y b [bus_y pb]]

    # GUTTER
    set right [expr {max([rows_right {ref_n1 ref_n2 ref_p1 ref_p2}], $well_right)}]
    lassign [gutter [expr {$right + 0.8}] 9] nb_x nbias_x np_x ns_x ps_x pbias_x pb_x vss_x vddio_x
    spine nb $nb_x [list t [dict get $tracks nb_lower] t $nb_top b [bus_y nb]]
    spine NBIAS $nbias_x [list t $nbias_y t [dict get $tracks NBIAS] t [dict get $tracks NBIAS_upper]]
    spine np $np_x [list t [dict get $tracks np_lower] t [dict get $tracks np] t $np_upper]
    spine ns $ns_x [list t [dict get $tracks ns] t [dict get $tracks ns_upper]]
    spine ps $ps_x [list t [dict get $tracks ps] t [dict get $tracks ps_upper]]
    spine PBIAS $pbias_x [list t [dict get $tracks PBIAS] t $pbias_upper]
    spine pb $pb_x [list t [dict get $tracks pb_lower] b [bus_y pb] t $pb_upper]
    power_spine VSS $vss_x [list [dict get $tracks vss_lower] $vss_gate_y]
    power_spine VDDIO $vddio_x [list $vddio_upper]

    # Break ports for the core's labels
    dict set stage breaks [dict create NBIAS [list m3 $nbias_x $nbias_y] NTAIL [list m3 $ntail_x $ntail_y] \
        PBIAS [list m3 $pbias_x $pbias_upper] PTAIL [list m3 $ptail_x $ptail_y]]
    return [expr {$vddio_x + 0.6}]
}

# STAGE: HYSTERESIS SHARE DEVICES
# The share devices stand in the pair rows between the pair and the diode, on the pair's common
# source and drain tracks, which run past them to the gutter anyway. Each device keeps its fingers
# together around shared drains. A device on the upper drain track takes its gate out below and
# one on the lower track above, so that no gate exit runs beside a drain riser. Each gate goes
# straight to metal 4 at its exit and on to its own metal 5 bus beyond the other buses of its
# half, so that no gate wire runs beside a drain track.

proc gate_of {device} {
    return [lindex [part $device nodes] 1]
}

# Share devices of one pair as a dict by gate net, with the side of their gates
proc share_devices {model} {
    global devices
    if {$model eq "sg13_hv_nmos"} {
        lassign [list [drain M1] [drain M2] csn] upper lower source
    } else {
        lassign [list [drain M3] [drain M4] csp] upper lower source
    }
    set found [dict create]
    foreach drain_net [list $upper $lower] side {b t} {
        foreach name [lsort [dict keys $devices MH*]] {
            lassign [part $name nodes] d g s
            if {[part $name model] eq $model && $d eq $drain_net && $s eq $source} {
                dict set found $g [dict create device $name side $side drain $drain_net]
            }
        }
    }
    return $found
}

proc share_sequence {model source} {
    set spec [list $source]
    dict for {gate entry} [share_devices $model] {
        set device [dict get $entry device]
        set spec [chain $spec [alternate $device [dict get $entry side] [fingers $device] $source \
            [dict get $entry drain]]]
    }
    return $spec
}

proc share_exits {id model} {
    dict for {gate entry} [share_devices $model] {
        set side [dict get $entry side]
        set bus [lindex [bus_parts $id $side $gate] 0]
        set via_y [expr {[dict get $bus y] + [dict get $bus direction] * 0.2}]
        set x [gate_exit $id $side $gate 0 $via_y 0]
        spine $gate $x [list c $via_y b [bus_y $gate]]
    }
}

# STAGE: HYSTERESIS STEERING
# Left of the inputs, on the pair rows' csn and csp tracks, one column for each branch with its
# transmission gates and resets at the middle rails and its NAND and inverter further out. Nets
# that stay in a column use the same levels in every column. The straps, the state nets and VDDIO
# run on levels of their own through all the columns, and the inputs on the pair rows' INP and
# INN levels. The strap and state gates stand at the inner edge next to the combiner, so that Y
# and YB stay short, and the straps and state nets come from there on metal 5 buses, which are
# static with HYS 00. HYS1 and HYS0 leave at the bottom edge like INP and INN, and FB and FBB
# meet the combiner's Y and YB tracks on metal 5 at the column's inner end.

# One finger between its drain and source, or source first
proc single {device side {flipped 0}} {
    lassign [part $device nodes] d - s
    if {$flipped} {return [list $s [list $device $side] $d]}
    return [list $d [list $device $side] $s]
}

# A contact that joins only its own two fingers still needs the metal 2 minimum area around its
# via. The pad reaches away from the gate exits, toward 'direction' (1 up, -1 down).
proc cap_contacts {id net direction} {
    global rows
    set y [dict get $rows($id) y]
    foreach x [contacts_of $id $net] {
        rect m2 [expr {$x - 0.13}] [expr {$y - $direction * 0.1}] [expr {$x + 0.13}] [expr {$y + $direction * 0.5}]
    }
}

# Straps and state nets shared by the columns, in bus order
proc hysteresis_nets {} {
    return [list [gate_of MA0N2] [gate_of MA1N2] [gate_of MA0N1] [gate_of MB0N1]]
}

# Levels shared by every column
proc hysteresis_levels {} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    lassign [pair_rows] n_y p_y
    set n_reach [expr {[finger_width M1] / 2.0 + 1.0}]
    set p_reach [expr {[finger_width M3] / 2.0 + 1.0}]
    set levels [dict create \
        n [dict create INP [expr {$n_y + $n_reach}] INN [expr {$n_y - $n_reach}] csn $n_y] \
        p [dict create INP [expr {$p_y - $p_reach}] INN [expr {$p_y + $p_reach}] csp $p_y VDDIO [expr {$vddio_y + 14.0}]]]
    foreach net [hysteresis_nets] offset {0 0.6 1.2 1.8} {
        dict set levels n $net [expr {$vss_y - 10.95 - $offset}]
        dict set levels p $net [expr {$vddio_y + 11.6 + $offset}]
    }
    return $levels
}

proc draw_hysteresis {x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    set levels [hysteresis_levels]
    set x [expr {$x0 + 0.6}]
    foreach net [hysteresis_nets] {
        spine $net $x [list t [dict get $levels n $net] t [dict get $levels p $net] b [bus_y $net]]
        set x [expr {$x + 0.8}]
    }
    set x [expr {$x + 0.4}]
    foreach branch {A0 B0 A1 B1} {
        set x [draw_branch_column $branch $x $levels]
    }
    dict set stage nmos_bottom hysteresis [expr {$vss_y - 13.4}]
    dict set stage pmos_top hysteresis [expr {$vddio_y + 14.6}]
    return $x
}

# STRAP AND STATE GATES
# The NMOS row hangs under the middle VSS rail and the PMOS row stands on VDDIO, and every net that
# joins them runs on a spine in the gutter at the column's outer end, so that no riser crosses the
# band. A gate that leaves beside a contact leaves the other way from that contact's riser. FB and
# FBB are the exception. MSAN, MSBN, MSAP and MSBP stand at the inner end of their rows, the PMOS
# row is moved so that their FB and FBB contacts line up with the NMOS ones, and each of the two
# nets is one metal 4 spine straight from its NMOS contact to its PMOS contact, which the core's
# Y and YB tracks meet on metal 5 near the stage's edge.

proc draw_state_column {x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    set fb [drain MSAN]
    set fbb [drain MSBN]
    set hon [gate_of MSAN]
    set hoff [gate_of MSAR]
    set fbi [source_net MSAN]
    set fbbi [source_net MSBN]
    set fbn [drain MSAIN]
    set fbp [drain MSBIN]
    set hys1 [gate_of MH1N]
    set hys0 [gate_of MH0N]

    # GUTTER
    set nets [list $hoff $fbi $fbbi $hon $hys1 $hys0 $fbp $fbn]
    set xs [gutter [expr {$x0 + 0.6}] [expr {[llength $nets] + 1}]]
    set x [expr {[lindex $xs end] + 1.8}]
    set exits {}

    # NMOS
    set n_y [expr {$vss_y - 3.5}]
    set spec [concat [single MSAN t] |1.2 [single MSBN t] |1.2 [chain [single MSAR b] [single MSBR b 1]] |1.2 \
        [chain [single MHIN b] [single MSAIN t 1]] |1.2 [chain [single MSBIN t] [single MH1N t 1] [single MH0N b]]]
    set n_spec [reversed $spec]
    row state_n $x $n_y $n_spec
    set n [dict create $hon [expr {$vss_y - 0.6}] $fbi [expr {$vss_y - 1.2}] $fbbi [expr {$vss_y - 1.8}] \
        $hys1 [expr {$vss_y - 2.4}] $hoff [expr {$vss_y - 5.5}] \
        $hys0 [expr {$vss_y - 6.7}] $fbp [expr {$vss_y - 7.3}] $fbn [expr {$vss_y - 7.9}]]
    foreach net [list $fbi $fbbi $hon $fbn $fbp $hoff] {connect state_n $net [dict get $n $net]}
    foreach vss_x [contacts_of state_n VSS] {dict lappend stage drops [list VSS $vss_x $n_y]}
    lappend exits [gate_exit state_n t $hon R [dict get $n $hon]]
    lappend exits [gate_exit state_n b $hoff R [dict get $n $hoff]]
    gate_exit state_n t $fbi 0 [dict get $n $fbi]
    gate_exit state_n t $fbbi 0 [dict get $n $fbbi]
    gate_exit state_n t $hys1 0 [dict get $n $hys1]
    gate_exit state_n b $hys0 L [dict get $n $hys0]

    # PMOS
    # The gap between MSAP and MSBP is 0.05 um wider than in the NMOS row, because the PMOS
    # fingers are 0.05 um shorter.
    set p_y [expr {$vddio_y + 3.4}]
    set spec [concat [single MSAP t 1] |1.25 [single MSBP t 1] |1.2 [chain [single MHIP t] [single MSAIP b 1]] |1.2 \
        [chain [single MSBIP b] [single MH1P b 1] [single MH0P b 1]]]
    set p_spec [reversed $spec]
    row state_p [expr {$x + [row_span $n_spec] - [row_span $p_spec]}] $p_y $p_spec
    cap_contacts state_p [source_net MH0P] 1
    set p [dict create $fbi [expr {$vddio_y + 0.6}] $fbbi [expr {$vddio_y + 1.2}] $hys1 [expr {$vddio_y + 1.8}] \
        $hys0 [expr {$vddio_y + 2.4}] $hoff [expr {$vddio_y + 5.8}] \
        $hon [expr {$vddio_y + 7.0}] $fbp [expr {$vddio_y + 7.6}] \
        $fbn [expr {$vddio_y + 8.2}] VDDIO [expr {$vddio_y + 8.8}]]
    foreach net [list $fbi $fbbi $hon $fbn $fbp $hoff VDDIO] {connect state_p $net [dict get $p $net]}
    lappend exits [gate_exit state_p t $hoff R [dict get $p $hoff]]
    gate_exit state_p b $fbi 0 [dict get $p $fbi]
    gate_exit state_p b $fbbi 0 [dict get $p $fbbi]
    gate_exit state_p b $hys1 0 [dict get $p $hys1]
    gate_exit state_p b $hys0 0 [dict get $p $hys0]

    # FB AND FBB
    foreach net [list $fb $fbb] {
        set spine_x [contacts_of state_n $net]
        if {abs([contacts_of state_p $net] - $spine_x) > 0.001} {error "state rows: $net contacts do not line up"}
        spine $net $spine_x [list c $n_y c $p_y]
        dict set stage feedback $net [list $spine_x $n_y $p_y]
    }

    # GUTTER SPINES
    power_spine VDDIO [lindex $xs 0] [list [dict get $p VDDIO]]
    foreach net $nets spine_x [lrange $xs 1 end] {
        set points [list t [dict get $n $net] t [dict get $p $net]]
        if {$net in [hysteresis_nets]} {lappend points b [bus_y $net]}
        spine $net $spine_x $points
        if {$net in [list $hys1 $hys0]} {
            dict set stage inputs $net [list $spine_x [dict get $n $net]]
        }
    }
    return [expr {max([rows_right {state_n state_p}], [tcl::mathfunc::max {*}$exits] + 0.2) + 0.6}]
}

# STEERING BRANCH
# The transmission gates and the resets of the branch's two share gates stand on the csn and
# csp tracks, the NAND and inverter (L = 4 um) beyond the INP and INN levels. Every gate of the
# gate rows leaves past the end of a diffusion, clear of the contact risers.

proc draw_branch_column {branch x0 levels} {
    global devices stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    set inverter M${branch}N3
    set out [drain $inverter]
    set bar [gate_of $inverter]
    set hys [gate_of M${branch}N2]
    set fb [gate_of M${branch}N1]
    set inner [source_net M${branch}N1]

    # Share gates of the branch, through its NMOS transmission gates
    set share [dict create]
    dict for {name entry} $devices {
        lassign [dict get $entry nodes] d g s
        if {[string match MT*N $name] && $g eq $out} {
            set type [expr {[dict exists [share_devices sg13_hv_nmos] $s] ? "n" : "p"}]
            dict set share $type [dict create gate $s input $d nmos $name]
        }
    }
    if {[dict size $share] != 2} {error "branch $branch does not steer one NMOS and one PMOS share gate"}
    dict for {type entry} $share {
        set gate [dict get $entry gate]
        dict for {name other} $devices {
            lassign [dict get $other nodes] d g s
            if {$d eq $gate && [string match MT*P $name]} {dict set share $type pmos $name}
            if {$d eq $gate && [string match MR* $name]} {dict set share $type reset $name}
        }
    }
    set gate_n [dict get $share n gate]
    set gate_p [dict get $share p gate]
    set x [expr {$x0 + 1.2}]

    # NMOS GATE ROW
    set y [expr {$vss_y - 2.7}]
    set spec [concat [single [dict get $share p nmos] t 1] |1.2 [single [dict get $share n nmos] t] |1.2 \
        [single [dict get $share n reset] b]]
    row steer_n_$branch $x $y $spec
    set n [dict merge [dict get $levels n] [dict create $gate_n [expr {$vss_y - 3.075}] \
        $gate_p [expr {$vss_y - 1.275}]]]
    set out_n [expr {$vss_y - 1.875}]
    set bar_n [expr {$vss_y - 9.15}]
    foreach net [list $gate_n $gate_p INP INN csn] {connect steer_n_$branch $net [dict get $n $net]}
    gate_exit steer_n_$branch t $out L $out_n
    gate_exit steer_n_$branch b $bar R $bar_n

    # NMOS NAND AND INVERTER
    set y [expr {$vss_y - 10.0}]
    row control_n_$branch [expr {$x0 + 0.6}] $y [list $out [list $inverter t] VSS [list M${branch}N2 b] $inner \
        [list M${branch}N1 b] $bar]
    set out_far [expr {$vss_y - 8.55}]
    connect control_n_$branch $out $out_far
    connect control_n_$branch $bar $bar_n
    cap_contacts control_n_$branch $inner 1
    foreach vss_x [contacts_of control_n_$branch VSS] {dict lappend stage drops [list VSS $vss_x $y]}
    gate_exit control_n_$branch t $bar 0 $bar_n
    gate_exit control_n_$branch b $hys 0 [dict get $levels n $hys]
    gate_exit control_n_$branch b $fb 0 [dict get $levels n $fb]

    # PMOS GATE ROW
    set y [expr {$vddio_y + 3.2}]
    set spec [concat [single [dict get $share n pmos] b] |1.2 [single [dict get $share p pmos] b 1] |1.2 \
        [single [dict get $share p reset] t]]
    row steer_p_$branch $x $y $spec
    set p [dict merge [dict get $levels p] [dict create $gate_n [expr {$vddio_y + 1.2}] \
        $gate_p [expr {$vddio_y + 2.4}]]]
    set out_p [expr {$vddio_y + 5.2}]
    set bar_p [expr {$vddio_y + 1.8}]
    foreach net [list $gate_n $gate_p INP INN csp] {connect steer_p_$branch $net [dict get $p $net]}
    gate_exit steer_p_$branch b $bar L $bar_p
    gate_exit steer_p_$branch t $out R $out_p

    # PMOS NAND AND INVERTER
    set y [expr {$vddio_y + 10.7}]
    row control_p_$branch [expr {$x0 + 0.6}] $y [list $out [list M${branch}P3 b] VDDIO [list M${branch}P2 t] $bar \
        [list M${branch}P1 t] VDDIO]
    set out_far_p [expr {$vddio_y + 9.2}]
    set bar_far_p [expr {$vddio_y + 9.8}]
    connect control_p_$branch $out $out_far_p
    connect control_p_$branch $bar $bar_far_p
    connect control_p_$branch VDDIO [dict get $levels p VDDIO]
    gate_exit control_p_$branch b $bar 0 $bar_far_p
    gate_exit control_p_$branch t $hys 0 [dict get $levels p $hys]
    gate_exit control_p_$branch t $fb 0 [dict get $levels p $fb]

    # GUTTER
    set right [rows_right [list steer_n_$branch steer_p_$branch control_n_$branch control_p_$branch]]
    lassign [gutter [expr {$right + 0.8}] 5] out_x bar_x gate_n_x gate_p_x vddio_x
    spine $out $out_x [list t $out_n t $out_far t $out_p t $out_far_p]
    spine $bar $bar_x [list t $bar_n t $bar_p t $bar_far_p]
    spine $gate_n $gate_n_x [list t [dict get $n $gate_n] t [dict get $p $gate_n] b [bus_y $gate_n]]
    spine $gate_p $gate_p_x [list t [dict get $n $gate_p] t [dict get $p $gate_p] b [bus_y $gate_p]]
    power_spine VDDIO $vddio_x [list [dict get $levels p VDDIO]]
    return [expr {$vddio_x + 1.2}]
}

# STAGE: INPUT PAIRS, TAILS AND CURRENT SWITCHES
# Each pair row lies next to its middle rail with the two tail rows beyond it. The switch level
# devices close the rows: MZ and MY the pair rows, MYS and MZS the inner tail rows.

proc draw_inputs {x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    set x [expr {$x0 + 4.8}]

    # NMOS PAIR ROW
    set w [finger_width M1]
    lassign [pair_rows] n_pair p_pair
    set inp_n [expr {$n_pair + $w / 2.0 + 1.0}]
    set inn_n [expr {$n_pair - $w / 2.0 - 1.0}]
    row in_n $x $n_pair [concat [interleaved M1 t M2 b csn b] |1.2 [share_sequence sg13_hv_nmos csn] |1.2 \
        [list VSS {MZ b} vsn]]
    neck in_n b vsn
    share_exits in_n sg13_hv_nmos
    connect in_n dp [expr {$n_pair + 1.8}]
    connect in_n csn $n_pair
    connect in_n dpb [expr {$n_pair - 1.8}]
    connect in_n VSS $vss_y
    connect in_n vsn $inp_n
    gate_exit in_n t INP mid $inp_n
    gate_exit in_n b INN mid $inn_n

    # NMOS TAIL ROWS
    lassign [tail_rows MTN b 2 VSS] upper lower
    set w [finger_width MTN]
    set n_upper [expr {$inn_n - 0.7 - $w / 2.0}]
    set nb_y [expr {$n_upper - $w / 2.0 - 1.0}]
    set n_lower [expr {$nb_y - 1.0 - $w / 2.0}]
    row tail_n2 $x $n_upper [chain [ending_on VSS $upper] [list VSS {MYS b} vsp {MYS b} VSS]]
    row tail_n1 $x $n_lower [string map {{MTN b} {MTN t}} $lower]
    foreach id {tail_n1 tail_n2} y [list $n_lower $n_upper] {
        connect $id csn [expr {$y + 0.6}]
        connect $id VSS [expr {$y - 0.6}]
    }
    connect tail_n2 vsp $n_upper
    gate_exit tail_n2 b nb 2 $nb_y
    gate_exit tail_n1 t nb 2 $nb_y
    dict set stage nmos_bottom inputs [expr {$n_lower - $w / 2.0}]

    # PMOS PAIR ROW
    set w [finger_width M3]
    set inp_p [expr {$p_pair - $w / 2.0 - 1.0}]
    set inn_p [expr {$p_pair + $w / 2.0 + 1.0}]
    row in_p $x $p_pair [concat [interleaved M3 b M4 t csp t] |1.2 [share_sequence sg13_hv_pmos csp] |1.2 \
        [list VDDIO {MY b} vsp]]
    neck in_p b vsp
    share_exits in_p sg13_hv_pmos
    connect in_p dn [expr {$p_pair + 1.8}]
    connect in_p csp $p_pair
    connect in_p dnb [expr {$p_pair - 1.8}]
    connect in_p VDDIO $vddio_y
    connect in_p vsp $inn_p
    gate_exit in_p b INP mid $inp_p
    gate_exit in_p t INN mid $inn_p

    # PMOS TAIL ROWS
    lassign [tail_rows MTP t 2 VDDIO] lower upper
    set w [finger_width MTP]
    set p_lower [expr {$inn_p + 0.7 + $w / 2.0}]
    set pb_y [expr {$p_lower + $w / 2.0 + 1.0}]
    set p_upper [expr {$pb_y + 1.0 + $w / 2.0}]
    row tail_p2 $x $p_lower [chain [ending_on VDDIO $lower] [list VDDIO {MZS t} vsn {MZS t} VDDIO]]
    row tail_p1 $x $p_upper [string map {{MTP t} {MTP b}} $upper]
    foreach id {tail_p1 tail_p2} y [list $p_upper $p_lower] {
        connect $id csp [expr {$y - 0.6}]
        connect $id VDDIO [expr {$y + 0.6}]
    }
    connect tail_p2 vsn $p_lower
    gate_exit tail_p2 t pb 2 $pb_y
    gate_exit tail_p1 b pb 2 $pb_y
    dict set stage pmos_top inputs [expr {$p_upper + $w / 2.0}]

    # LEFT GUTTER
    lassign [gutter [expr {$x0 + 0.6}] 5] inp_x inn_x tail_x bias_x power_x
    spine INP $inp_x [list t $inp_n t $inp_p]
    spine INN $inn_x [list t $inn_n t $inn_p]
    dict set stage inputs INP [list $inp_x $inp_n]
    dict set stage inputs INN [list $inn_x $inn_n]
    spine csn $tail_x [list t $n_pair t [expr {$n_upper + 0.6}] t [expr {$n_lower + 0.6}]]
    spine csp $tail_x [list t $p_pair t [expr {$p_upper - 0.6}] t [expr {$p_lower - 0.6}]]
    spine nb $bias_x [list t $nb_y b [bus_y nb]]
    spine pb $bias_x [list t $pb_y b [bus_y pb]]
    power_spine VSS $power_x [list [expr {$n_upper - 0.6}] [expr {$n_lower - 0.6}]]
    power_spine VDDIO $power_x [list [expr {$p_upper + 0.6}] [expr {$p_lower + 0.6}]]

    # RIGHT GUTTER
    # The pair drains stay in their own half, so the NMOS and PMOS drains share a column. The
    # common sources and switch gates leave on metal 5 for the switches in the mirror sections.
    set right [rows_right {in_n tail_n1 tail_n2 in_p tail_p1 tail_p2}]
    lassign [gutter [expr {$right + 0.8}] 5] drain_x drain_bar_x vsp_x vsn_x source_x
    spine dp $drain_x [list t [expr {$n_pair + 1.8}] b [bus_y dp]]
    spine dn $drain_x [list t [expr {$p_pair + 1.8}] b [bus_y dn]]
    spine dpb $drain_bar_x [list t [expr {$n_pair - 1.8}] b [bus_y dpb]]
    spine dnb $drain_bar_x [list t [expr {$p_pair - 1.8}] b [bus_y dnb]]
    spine vsp $vsp_x [list t $n_upper t $inn_p b [bus_y vsp]]
    spine vsn $vsn_x [list t $inp_n t $p_lower b [bus_y vsn]]
    spine csn $source_x [list t $n_pair b [bus_y csn]]
    spine csp $source_x [list t $p_pair b [bus_y csp]]
    return [expr {$source_x + 0.6}]
}

# Centres of the NMOS and PMOS pair rows
proc pair_rows {} {
    global stage
    return [list [expr {[dict get $stage vss_y] - 1.6 - [finger_width M1] / 2.0}] \
        [expr {[dict get $stage vddio_y] + 1.6 + [finger_width M3] / 2.0}]]
}

# STAGE: TAIL LENDING
# The replica switches and the diodes that drive mdp and mdn stand left of the input pairs, on
# the pair rows' csn and csp tracks, with MAP and MAN lending their current to the tails. The
# degeneration resistors hang under the NMOS row. mdp and mdn leave on metal 5 for the feeds,
# and the switch gates come from the vsn and vsp buses.

proc source_net {device} {
    return [lindex [part $device nodes] 2]
}

proc draw_lending {x0} {
    global stage poly_contact_offset
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    lassign [pair_rows] n_y p_y
    set x [expr {$x0 + 1.2}]

    # NMOS ROW
    set switch [list csn {MSNR t} [drain MSNR]]
    set n_spec [concat $switch |1.2 [alternate MAN b [fingers MAN] [source_net MAN] csn] |1.2 \
        [alternate MDN b [fingers MDN] [source_net MDN] [drain MDN]]]
    row lend_n $x $n_y $n_spec
    neck lend_n b [drain MDN]
    connect lend_n csn $n_y
    set gate_y [expr {$n_y + [row_width $n_spec] / 2.0 + $poly_contact_offset + 0.2}]
    spine vsn [gate_exit lend_n t vsn 0 $gate_y 0] [list c $gate_y b [bus_y vsn]]
    set mdp_n [expr {$n_y + 1.6}]
    set mdn_n [expr {$n_y + 1.0}]
    set man_source [expr {$n_y - 1.0}]
    set mdn_source [expr {$n_y - 1.6}]
    connect lend_n mdp $mdp_n
    connect lend_n mdn $mdn_n
    connect lend_n [source_net MAN] $man_source
    connect lend_n [source_net MDN] $mdn_source

    # PMOS ROW
    set switch [list csp {MSPR b} [drain MSPR]]
    set p_spec [concat $switch |1.2 [alternate MAP t [fingers MAP] [source_net MAP] csp] |1.2 \
        [alternate MDP t [fingers MDP] [source_net MDP] [drain MDP]]]
    row lend_p $x $p_y $p_spec
    neck lend_p t [drain MDP]
    connect lend_p csp $p_y
    set gate_y [expr {$p_y - [row_width $p_spec] / 2.0 - $poly_contact_offset - 0.2}]
    spine vsp [gate_exit lend_p b vsp 0 $gate_y 0] [list c $gate_y b [bus_y vsp]]
    set mdp_p [expr {$p_y + 1.1}]
    set mdn_p [expr {$p_y - 1.2}]
    set map_source [expr {$p_y - 1.8}]
    set mdp_source [expr {$p_y - 2.4}]
    connect lend_p mdp $mdp_p
    connect lend_p mdn $mdn_p
    connect lend_p [source_net MAP] $map_source
    connect lend_p [source_net MDP] $mdp_source
    dict set stage pmos_top lending [expr {$p_y + [row_width $p_spec] / 2.0 + 0.6}]

    # RESISTORS
    # Upper ends to the sources, lower ends to the supplies
    set ring_top [expr {$n_y - [row_width $n_spec] / 2.0 - 1.2}]
    set ring_x [expr {$x + [row_span $switch] + 0.6}]
    set bottom $ring_top
    foreach name {RAP RAN RDP RDN} device {MAP MAN MDP MDN} segments {2 2 6 6} \
            track [list $map_source $man_source $mdp_source $mdn_source] {
        lassign [resistor_extent $name $segments] left ring_bottom right top
        set ring_y [expr {$ring_top - ($top - $ring_bottom)}]
        lassign [resistor $name $segments $ring_x $ring_y] lower upper
        set bottom [expr {min($bottom, $ring_y)}]
        set ring_x [expr {$ring_x + $right - $left + 0.6}]
        set net [source_net $device]
        lassign $upper end_x end_y
        lassign $lower supply_x supply_y
        if {[part $device model] eq "sg13_hv_pmos"} {
            spine $net $end_x [list c $end_y t $track]
            spine VDDIO $supply_x [list c $supply_y r $vddio_y]
        } else {
            riser $end_x $end_y $track
            land $net $end_x $track
            dict lappend stage drops [list VSS $supply_x $supply_y]
        }
    }
    dict set stage nmos_bottom lending $bottom

    # GUTTER
    set right [rows_right {lend_n lend_p}]
    lassign [gutter [expr {$right + 0.8}] 2] mdp_x mdn_x
    spine mdp $mdp_x [list t $mdp_n t $mdp_p b [bus_y mdp]]
    spine mdn $mdn_x [list t $mdn_n t $mdn_p b [bus_y mdn]]
    return [expr {max($mdn_x, $ring_x - 0.6) + 0.6}]
}

# STAGE: FEEDS INTO S AND SB
# MBN1 and MBP1 stand left of the left mirror and MBN2 and MBP2 right of the right mirror, as
# mirror images, between the mirror rows and the mirror's gutter. Their S or SB contacts join
# the mirror's own S or SB tracks, so the feeds add only those tracks' extension to S and SB.
# The degeneration resistors hang under the NMOS row. Returns the column's right edge.

proc draw_feeds {side x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    if {$side eq "left"} {
        lassign {MBN1 MBP1 RBN1 RBP1 -1 L 0} n_device p_device n_resistor p_resistor sign exit mirrored
    } else {
        lassign {MBN2 MBP2 RBN2 RBP2 1 R 1} n_device p_device n_resistor p_resistor sign exit mirrored
    }
    set out [drain $n_device]
    if {[drain $p_device] ne $out} {error "$n_device and $p_device drive different nodes"}
    set n_source [source_net $n_device]
    set p_source [source_net $p_device]
    set segments 3

    # Sequences read from the mirror outwards, ending on the source
    set n_spec [lreverse [ending_on $out [alternate $n_device b [fingers $n_device] $n_source $out]]]
    set p_spec [lreverse [ending_on $out [alternate $p_device t [fingers $p_device] $p_source $out]]]

    # Offsets from the mirror side
    set inner 0.3
    set n_outer [expr {$inner + [row_span $n_spec]}]
    set p_outer [expr {$inner + [row_span $p_spec]}]
    set n_exit [expr {$n_outer + 0.6}]
    set p_exit [expr {$p_outer + 0.6}]
    lassign [resistor_extent $n_resistor $segments] left - right
    set ring_width [expr {$right - $left}]
    set width [expr {max($n_exit, $inner + 2 * $ring_width + 0.6) + 0.6}]
    set edge [expr {$side eq "left" ? $x0 + $width : $x0}]
    set to_x [list {edge sign offset} {expr {$edge + $sign * $offset}}]

    # Rows, drawn left to right
    if {$side eq "left"} {
        set n_spec [lreverse $n_spec]
        set p_spec [lreverse $p_spec]
        set n_x [apply $to_x $edge $sign $n_outer]
        set p_x [apply $to_x $edge $sign $p_outer]
    } else {
        set n_x [apply $to_x $edge $sign $inner]
        set p_x $n_x
    }

    # The gate and source tracks keep 0.6 um beyond the mirror's dn/dnb and dp/dpb tracks, which
    # cross the feed rows to the gutter
    set w [row_width $n_spec]
    set n_y [expr {$vss_y - 1.6 - $w / 2.0}]
    set n_gate [expr {$vss_y - 3.6}]
    set n_source_y [expr {$n_gate - 0.6}]
    row feed_n_$side $n_x $n_y $n_spec
    connect feed_n_$side $out [expr {$vss_y - 0.6}]
    connect feed_n_$side $n_source $n_source_y
    set x [gate_exit feed_n_$side b [lindex [part $n_device nodes] 1] $exit $n_gate 0]
    spine mdn $x [list c $n_gate b [bus_y mdn]]
    set ring_top [expr {$n_source_y - 0.8}]

    set w [row_width $p_spec]
    set p_y [expr {$vddio_y + 1.6 + $w / 2.0}]
    set p_gate [expr {$vddio_y + 3.6}]
    set p_source_y [expr {$p_gate + 0.6}]
    row feed_p_$side $p_x $p_y $p_spec
    connect feed_p_$side $out [expr {$vddio_y + 0.6}]
    connect feed_p_$side $p_source $p_source_y
    set x [gate_exit feed_p_$side t [lindex [part $p_device nodes] 1] $exit $p_gate 0]
    spine mdp $x [list c $p_gate b [bus_y mdp]]
    dict set stage pmos_top feeds_$side [expr {$p_source_y + 0.6}]

    # RESISTORS
    lassign [resistor_extent $n_resistor $segments] - bottom - top
    set ring_y [expr {$ring_top - ($top - $bottom)}]
    foreach name [list $n_resistor $p_resistor] start [list $inner [expr {$inner + $ring_width + 0.6}]] {
        set ring_x [expr {min([apply $to_x $edge $sign $start], [apply $to_x $edge $sign [expr {$start + $ring_width}]])}]
        lassign [resistor $name $segments $ring_x $ring_y $mirrored] lower upper
        lassign $upper end_x end_y
        lassign $lower supply_x supply_y
        if {$name eq $n_resistor} {
            riser $end_x $end_y $n_source_y
            land $n_source $end_x $n_source_y
            dict lappend stage drops [list VSS $supply_x $supply_y]
        } else {
            spine $p_source $end_x [list c $end_y t $p_source_y]
            spine VDDIO $supply_x [list c $supply_y r $vddio_y]
        }
    }
    dict set stage nmos_bottom feeds_$side $ring_y
    return [expr {$x0 + $width}]
}

# STAGE: CURRENT SWITCHES
# MSN1 and MSP1 stand between the left mirror's gutter and its feeds, and MSN2 and MSP2 as their
# mirror image right of the right feeds, so that each switch drain lands on the mirror input's
# own track, which crosses the feed rows anyway. The common sources and switch gates reach
# them on metal 5. Returns the column's right edge and the tracks for the gutter.

proc draw_switches {side x n_in_y p_in_y} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    if {$side eq "left"} {
        lassign {MSN1 MSP1 L} n_device p_device exit
    } else {
        lassign {MSN2 MSP2 R} n_device p_device exit
    }
    set tracks [dict create]

    # NMOS
    set n_source [source_net $n_device]
    set n_gate [lindex [part $n_device nodes] 1]
    set spec [alternate $n_device b [fingers $n_device] $n_source [drain $n_device]]
    set w [row_width $spec]
    set y [expr {$vss_y - 1.6 - $w / 2.0}]
    row switch_n_$side $x $y $spec
    connect switch_n_$side [drain $n_device] $n_in_y
    dict set tracks $n_source [expr {$y - 0.9}]
    dict set tracks $n_gate [expr {$y - $w / 2.0 - 1.0}]
    connect switch_n_$side $n_source [dict get $tracks $n_source]
    gate_exit switch_n_$side b $n_gate $exit [dict get $tracks $n_gate]
    dict set stage nmos_bottom switch_$side [expr {[dict get $tracks $n_gate] - 0.6}]

    # PMOS
    set p_source [source_net $p_device]
    set p_gate [lindex [part $p_device nodes] 1]
    set spec [alternate $p_device t [fingers $p_device] $p_source [drain $p_device]]
    set w [row_width $spec]
    set y [expr {$vddio_y + 1.6 + $w / 2.0}]
    row switch_p_$side $x $y $spec
    connect switch_p_$side [drain $p_device] $p_in_y
    dict set tracks $p_source [expr {$y + 0.9}]
    dict set tracks $p_gate [expr {$y + $w / 2.0 + 1.0}]
    connect switch_p_$side $p_source [dict get $tracks $p_source]
    gate_exit switch_p_$side t $p_gate $exit [dict get $tracks $p_gate]
    dict set stage pmos_top switch_$side [expr {[dict get $tracks $p_gate] + 0.6}]

    return [dict create right [rows_right [list switch_n_$side switch_p_$side]] tracks $tracks \
        nets [list $n_source $n_gate $p_source $p_gate]]
}

# STAGE: MIRRORS INTO S AND SB
# The NMOS and PMOS rows of each mirror are aligned on their S or SB contact, so that S and SB
# each cross the band on one short spine. The feeds stand between each mirror and its gutter.

proc draw_mirror {side x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    if {$side eq "left"} {
        lassign {s dn dp} out n_in p_in
        set n_spec [mirror MLN1 MLN2 b VSS]
        set p_spec [mirror MLP1 MLP2 t VDDIO]
    } else {
        lassign {sb dnb dpb} out n_in p_in
        set n_spec [reversed [mirror MLN3 MLN4 b VSS]]
        set p_spec [reversed [mirror MLP3 MLP4 t VDDIO]]
    }
    set n_y [expr {$vss_y - 1.6 - [row_width $n_spec] / 2.0}]
    set p_y [expr {$vddio_y + 1.6 + [row_width $p_spec] / 2.0}]
    set n_in_y [expr {$n_y + 0.6}]
    set p_in_y [expr {$p_y - 0.6}]

    # Gutter from the outer edge: switch gates, switch sources, then the mirror inputs
    if {$side eq "left"} {
        lassign [gutter [expr {$x0 + 0.6}] 4] gate_x source_x n_spine p_spine
        set switches [draw_switches left [expr {$p_spine + 1.4}] $n_in_y $p_in_y]
        set inner [draw_feeds left [expr {[dict get $switches right] + 0.3}]]
        set out_x [expr {$inner + 0.9 + max([row_span $n_spec $out], [row_span $p_spec $out])}]
        set n_x [expr {$out_x - [row_span $n_spec $out]}]
        set p_x [expr {$out_x - [row_span $p_spec $out]}]
    } else {
        set out_x [expr {$x0 + 1.05 + max([row_span $n_spec $out], [row_span $p_spec $out])}]
        set n_x [expr {$out_x - [row_span $n_spec $out]}]
        set p_x [expr {$out_x - [row_span $p_spec $out]}]
        set right [expr {max($n_x + [row_span $n_spec], $p_x + [row_span $p_spec])}]
        set outer [draw_feeds right [expr {$right + 0.9}]]
        set switches [draw_switches right [expr {$outer + 0.3}] $n_in_y $p_in_y]
        lassign [gutter [expr {[dict get $switches right] + 1.4}] 4] p_spine n_spine source_x gate_x
    }
    lassign [dict get $switches nets] n_source n_gate p_source p_gate
    set tracks [dict get $switches tracks]
    spine $n_source $source_x [list t [dict get $tracks $n_source] b [bus_y $n_source]]
    spine $p_source $source_x [list t [dict get $tracks $p_source] b [bus_y $p_source]]
    spine $n_gate $gate_x [list t [dict get $tracks $n_gate] b [bus_y $n_gate]]
    spine $p_gate $gate_x [list t [dict get $tracks $p_gate] b [bus_y $p_gate]]

    set w [row_width $n_spec]
    row mirror_n_$side $n_x $n_y $n_spec
    neck mirror_n_$side b $n_in
    connect mirror_n_$side VSS $vss_y
    connect mirror_n_$side $n_in [expr {$n_y + 0.6}]
    connect mirror_n_$side $out [expr {$vss_y - 0.6}]
    dict set stage nmos_bottom mirror_$side [expr {$n_y - $w / 2.0 - 0.6}]

    set w [row_width $p_spec]
    row mirror_p_$side $p_x $p_y $p_spec
    neck mirror_p_$side t $p_in
    connect mirror_p_$side VDDIO $vddio_y
    connect mirror_p_$side $p_in [expr {$p_y - 0.6}]
    connect mirror_p_$side $out [expr {$vddio_y + 0.6}]
    dict set stage pmos_top mirror_$side [expr {$p_y + $w / 2.0 + 0.6}]

    spine $out $out_x [list t [expr {$vss_y - 0.6}] t [expr {$vddio_y + 0.6}]]
    dict set stage node $out $out_x
    dict set stage row_bottom mirror_$side [expr {$n_y - $w / 2.0}]
    dict set stage row_centre mirror_$side $n_y
    spine $n_in $n_spine [list t [expr {$n_y + 0.6}] b [bus_y $n_in]]
    spine $p_in $p_spine [list t [expr {$p_y - 0.6}] b [bus_y $p_in]]
    return [expr {max([rows_right [list mirror_n_$side mirror_p_$side]], $gate_x) + 0.6}]
}

# STAGE: LOADS
# MIB stands above the gain tail. RS and RSB lie under the mirrors as mirror images, each with
# its upper end right under the S or SB contact of the NMOS mirror.

proc draw_load_source {x0} {
    global stage
    set vddio_y [dict get $stage vddio_y]
    lassign [gutter [expr {$x0 + 0.6}] 4] pb_x vddio_x x_x
    set x [expr {$x0 + 3.8}]
    lassign [tail_rows MIB t 2 VDDIO] lower upper
    lassign [tail_rows MGS t 2 VDDIO] slave_lower slave_upper
    set lower [chain [ending_on VDDIO $lower] $slave_lower]
    set upper [chain [ending_on VDDIO $upper] $slave_upper]
    set w [finger_width MIB]
    set lower_y [expr {$vddio_y + 1.6 + $w / 2.0}]
    set pb_y [expr {$lower_y + $w / 2.0 + 1.0}]
    set upper_y [expr {$pb_y + 1.0 + $w / 2.0}]
    row load_p1 $x $lower_y $lower
    row load_p2 $x $upper_y [string map {{MIB t} {MIB b} {MGS t} {MGS b}} $upper]
    connect load_p1 VDDIO $vddio_y
    connect load_p1 x [expr {$lower_y + 0.6}]
    connect load_p2 x [expr {$upper_y - 0.6}]
    connect load_p2 VDDIO [expr {$upper_y + 0.6}]
    connect load_p1 ng [expr {$lower_y - 0.6}]
    connect load_p2 ng [expr {$upper_y + 0.6 + 0.6}]
    gate_exit load_p1 t pb 1 $pb_y
    gate_exit load_p2 b pb 1 $pb_y
    dict set stage pmos_top loads [expr {$upper_y + $w / 2.0 + 1.2}]
    spine pb $pb_x [list t $pb_y b [bus_y pb]]
    spine x $x_x [list t [expr {$lower_y + 0.6}] t [expr {$upper_y - 0.6}] b [bus_y x]]
    power_spine VDDIO $vddio_x [list [expr {$upper_y + 0.6}]]
    set ng_x [expr {[rows_right {load_p1 load_p2}] + 0.8}]
    spine ng $ng_x [list t [expr {$lower_y - 0.6}] t [expr {$upper_y + 1.2}] b [bus_y ng]]
    return [expr {$ng_x + 0.6}]
}

proc draw_load_resistors {} {
    global stage
    set segments 3
    set top [expr {min([dict get $stage row_bottom mirror_left], [dict get $stage row_bottom gain], \
        [dict get $stage row_bottom mirror_right]) - 1.2}]
    lassign [resistor_extent RS $segments] left bottom right ring_top
    set ring_y [expr {$top - ($ring_top - $bottom)}]

    # Upper ends to S and SB on metal 2
    lassign [generated_cell rppd [resistor_params RS $segments]] - - ends
    lassign [lindex [lsort -real -index 1 $ends] end] upper_dx
    set s_x [dict get $stage node s]
    set sb_x [dict get $stage node sb]
    set rs_ends [resistor RS $segments [expr {$s_x - $upper_dx + $left}] $ring_y]
    set rsb_ends [resistor RSB $segments [expr {$sb_x + $upper_dx - $right}] $ring_y 1]
    dict set stage nmos_bottom loads $ring_y
    foreach ends [list $rs_ends $rsb_ends] side {left right} {
        lassign [lindex $ends end] x y
        riser $x $y [dict get $stage row_centre mirror_$side]
    }

    # x and MX
    lassign [lindex $rs_ends 0] x_left x_y
    lassign [lindex $rsb_ends 0] x_right
    set w [finger_width MX]
    set spec [alternate MX t [fingers MX] x VSS]
    set mx_x [expr {($x_left + $x_right - [row_span $spec]) / 2.0}]
    set mx_y [expr {$ring_y - 1.6 - $w / 2.0}]
    row load_x $mx_x $mx_y $spec
    neck load_x t x
    foreach x [list $x_left $x_right] {land x $x $x_y}
    connect load_x x $x_y
    foreach vss_x [contacts_of load_x VSS] {dict lappend stage drops [list VSS $vss_x $mx_y]}
    dict set stage nmos_bottom loads [expr {$mx_y - $w / 2.0}]
    set spine_x [expr {($x_left + $x_right) / 2.0}]
    spine x $spine_x [list t $x_y b [bus_y x]]
}

# STAGE: GAIN STAGE
# MGT hangs in four rows beside the references. The pair sits between the two mirrors with its
# gates on the S and SB slots, and OUT and gd cross the band between the inner ends of their
# contacts, because OUT is the node whose delay grows most with wiring.

proc draw_gain_tail {x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    lassign [gutter [expr {$x0 + 0.6}] 4] nb_x t_x - vss_x
    set x [expr {$x0 + 3.8}]
    set w [finger_width MGT]
    set rows [tail_rows MGT b 4 VSS]
    set slave_rows [tail_rows MGT2 b 4 VSS]
    set diode_rows [tail_rows MGD b 4 VSS]
    set y [expr {$vss_y - 1.6 - $w / 2.0}]
    set nb_tracks {}
    set ng_tracks {}
    set t_tracks {}
    set vss_tracks {}
    for {set index 0} {$index < 4} {incr index} {
        set side [expr {$index % 2 ? "t" : "b"}]
        set spec [chain [ending_on VSS [lindex $rows $index]] [lindex $slave_rows $index] \
            [lindex $diode_rows $index]]
        if {$side eq "t"} {set spec [string map {{MGT b} {MGT t} {MGT2 b} {MGT2 t} {MGD b} {MGD t}} $spec]}
        row gain_tail$index $x $y $spec
        neck gain_tail$index $side ng
        connect gain_tail$index t [expr {$y + 0.6}]
        connect gain_tail$index VSS [expr {$y - 0.6}]
        lappend t_tracks t [expr {$y + 0.6}]
        lappend vss_tracks [expr {$y - 0.6}]
        if {$side eq "b"} {
            set nb_y [expr {$y - $w / 2.0 - 1.0}]
            lappend nb_tracks t $nb_y
            lappend ng_tracks t $nb_y
            gate_exit gain_tail$index b nb 1 $nb_y
            gate_exit gain_tail$index b ng end $nb_y
            set y [expr {$nb_y - 1.0 - $w / 2.0}]
        } else {
            gate_exit gain_tail$index t nb 1 $nb_y
            gate_exit gain_tail$index t ng end $nb_y
            set bottom [expr {$y - $w / 2.0}]
            set y [expr {$y - $w - 1.0}]
        }
    }
    dict set stage nmos_bottom gain_tail $bottom
    spine nb $nb_x [concat $nb_tracks [list b [bus_y nb]]]
    spine t $t_x [concat $t_tracks [list b [bus_y t]]]
    power_spine VSS $vss_x $vss_tracks
    set right [rows_right {gain_tail0 gain_tail1 gain_tail2 gain_tail3}]
    set ng_x [expr {$right + 0.8}]
    spine ng $ng_x [concat $ng_tracks [list b [bus_y ng]]]
    return [expr {$ng_x + 0.6}]
}

proc draw_gain_pair {x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    set n_spec [source_pair MG1 t MG2 t t]
    set p_spec [mirror MGL1 MGL2 t VDDIO]
    set gd_x [expr {$x0 + 1.05 + max([row_span $n_spec gd], [row_span $p_spec gd])}]

    set w [row_width $n_spec]
    set n_y [expr {$vss_y - 1.6 - $w / 2.0}]
    set n_inner [expr {$n_y + $w / 2.0 - 0.3}]
    row gain_n [expr {$gd_x - [row_span $n_spec gd]}] $n_y $n_spec
    connect gain_n gd $n_inner
    connect gain_n t [expr {$n_y - 0.6}]
    connect gain_n OUT $n_inner
    gate_exit gain_n t s 0 [expr {$vss_y - 0.6}]
    gate_exit gain_n t sb 0 [expr {$vss_y - 0.6}]
    dict set stage nmos_bottom gain [expr {$n_y - $w / 2.0 - 0.6}]
    dict set stage row_bottom gain [expr {$n_y - $w / 2.0}]

    set w [row_width $p_spec]
    set p_y [expr {$vddio_y + 1.6 + $w / 2.0}]
    set p_inner [expr {$p_y - $w / 2.0 + 0.3}]
    row gain_p [expr {$gd_x - [row_span $p_spec gd]}] $p_y $p_spec
    neck gain_p t gd
    connect gain_p VDDIO $vddio_y
    connect gain_p gd $p_inner
    connect gain_p OUT $p_inner
    dict set stage pmos_top gain [expr {$p_y + $w / 2.0 + 0.6}]

    spine gd $gd_x [list t $n_inner t $p_inner]
    set t_x [lindex [contacts_of gain_n t] 0]
    spine t $t_x [list t [expr {$n_y - 0.6}] b [bus_y t]]
    set out_x [lindex [contacts_of gain_n OUT] 0]
    spine OUT $out_x [list t $n_inner t $p_inner b [dict get $stage out_y]]
    dict set stage out_x $out_x
    return [expr {[rows_right {gain_n gain_p}] + 0.6}]
}

# STAGE: OUTPUT CLAMP
# MCN and MCP stand at the inner edge and share a column with their drain node cd. RD lies
# across the band between them, from the cd spine to an OUT riser up to the metal 5 OUT bus,
# so that cd stays short and OUT carries no clamp wiring. RG hangs under MCN with its cd end
# right under the cd contact, so that its long body and the cg spine load cg. The source
# resistors RSN and RSP stand beside RG. RSP is a substrate device like every rppd, so the
# PMOS source reaches it down a spine through the band.

proc draw_clamp {x0} {
    global stage
    set vss_y [dict get $stage vss_y]
    set vddio_y [dict get $stage vddio_y]
    set out_y [dict get $stage out_y]
    set x [expr {$x0 + 1.05}]
    set source_n [lindex [part MCN nodes] 2]
    set source_p [lindex [part MCP nodes] 2]

    # Gates leave away from the source contacts, which run to the resistors
    set w [finger_width MCN]
    set n_y [expr {$vss_y - 1.6 - $w / 2.0}]
    set n_inner [expr {$n_y + $w / 2.0 - 0.3}]
    row clamp_n $x $n_y [list cd {MCN t} $source_n]
    connect clamp_n cd $n_inner
    set cg_low [expr {$vss_y - 0.6}]
    gate_exit clamp_n t cg 0 $cg_low
    set source_n_y [expr {$n_y - $w / 2.0 - 1.0}]
    connect clamp_n $source_n $source_n_y

    set w [finger_width MCP]
    set p_y [expr {$vddio_y + 1.6 + $w / 2.0}]
    set p_inner [expr {$p_y - $w / 2.0 + 0.3}]
    row clamp_p $x $p_y [list cd {MCP t} $source_p]
    connect clamp_p cd $p_inner
    set cg_high [expr {$p_y + $w / 2.0 + 1.0}]
    gate_exit clamp_p t cg 0 $cg_high
    set source_p_y [expr {$vddio_y + 0.6}]
    connect clamp_p $source_p $source_p_y
    dict set stage pmos_top clamp [expr {$cg_high + 0.6}]

    # RD
    set cd_x [lindex [contacts_of clamp_n cd] 0]
    set band_y [expr {($vss_y + 0.22 + $vddio_y - 1.0) / 2.0}]
    lassign [lindex [band_resistor RD $cd_x $band_y] end] out_end_x
    via $cd_x $band_y 2 3
    spine cd $cd_x [list t $n_inner t $p_inner t $band_y]
    via $out_end_x $band_y 2 3
    spine OUT $out_end_x [list t $band_y b $out_y]

    # RG
    set segments 9
    lassign [resistor_extent RG $segments] left bottom right top
    lassign [generated_cell rppd [resistor_params RG $segments]] - - ends
    set ends [lsort -real -index 1 $ends]
    lassign [lindex $ends end] upper_dx
    set ring_top [expr {$source_n_y - 1.0}]
    set ring_y [expr {$ring_top - ($top - $bottom)}]
    set mirrored [expr {$upper_dx > 0}]
    set ring_x [expr {$mirrored ? $cd_x + $upper_dx - $right : $cd_x - $upper_dx + $left}]
    set rg_ends [resistor RG $segments $ring_x $ring_y $mirrored]
    dict set stage nmos_bottom clamp $ring_y
    lassign [lindex $rg_ends end] end_x end_y
    riser $end_x $end_y $n_y
    lassign [lindex $rg_ends 0] cg_x cg_y
    land cg $cg_x $cg_y
    set next_x [expr {max($ring_x + $right - $left, $out_end_x) + 0.8}]

    # RSN AND RSP
    # Two segments each, so both ends lie at the foot
    set spines {}
    foreach name {RSN RSP} {
        lassign [resistor_extent $name 2] left bottom right top
        set ring_y [expr {$ring_top - ($top - $bottom)}]
        set points [resistor $name 2 $next_x $ring_y]
        dict set stage nmos_bottom $name $ring_y
        set next_x [expr {$next_x + $right - $left + 0.6}]
        lassign [part $name nodes] first second
        foreach point $points net [list $first $second] {
            lappend spines [list $net {*}$point]
        }
    }
    foreach entry $spines {
        lassign $entry net end_x end_y
        if {$net eq "VSS"} {
            dict lappend stage drops [list VSS $end_x $end_y]
            continue
        }
        land $net $end_x $end_y
        switch -- $net \
            $source_n {spine $net $end_x [list t $end_y t $source_n_y]} \
            $source_p {spine $net $end_x [list t $end_y t $source_p_y]} \
            VDDIO {spine $net $end_x [list t $end_y r $vddio_y]} \
            default {error "clamp resistor end on $net"}
    }

    set right [expr {max([rows_right {clamp_n clamp_p}], $next_x)}]
    set spine_x [expr {$right + 0.8}]
    spine cg $spine_x [list t $cg_low t $cg_high t $cg_y]
    return [expr {$spine_x + 0.6}]
}

# COMBINER

# Source or drain contact centre of a device with its gate at x, on the given side (-1 or 1)
proc contact_x {x l side} {
    global contact_offset
    return [expr {$x + $side * ($l / 2.0 + $contact_offset)}]
}

# Squaring inverters of one side, from the latch node to an output port, as a list of
# {nmos pmos input output}. Every inverter is found by its gate and its rail sources.
proc inverter_chain {node ports} {
    global devices
    set chain {}
    while {$node ni $ports} {
        set found [dict create]
        dict for {name entry} $devices {
            lassign [dict get $entry nodes] drain gate source
            set model [dict get $entry model]
            if {$gate ne $node} continue
            if {$model eq "sg13_hv_nmos" && $source eq "VSS"} {
                dict lappend found nmos $name
            } elseif {$model eq "sg13_hv_pmos" && $source eq "VDDIO"} {
                dict lappend found pmos $name
            } else {
                continue
            }
            dict lappend found outputs $drain
        }
        if {![dict exists $found nmos] || ![dict exists $found pmos]} {
            error "no complete inverter on $node"
        }
        if {[llength [dict get $found nmos]] != 1 || [llength [dict get $found pmos]] != 1} {
            error "inverter on $node has parallel devices, which the drawing does not handle"
        }
        set output [lsort -unique [dict get $found outputs]]
        if {[llength $output] != 1} {error "inverter on $node drives [join $output { and }]"}
        lappend chain [list [dict get $found nmos] [dict get $found pmos] $node $output]
        set node $output
        if {[llength $chain] > 8} {error "inverter chain from [lindex $chain 0 2] does not end on a port"}
    }
    return $chain
}

# Contacts of an inverter half as {distance net} from its inner end. The outer end is always a
# source, so that the gate contact can sit over it.
proc inverter_contacts {device start} {
    global contact_offset
    set count [fingers $device]
    set pitch [expr {[part $device l] + 2 * $contact_offset}]
    set contacts {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend contacts [list [expr {$start + $index * $pitch}] [expr {($count - $index) % 2 ? "D" : "S"}]]
    }
    return $contacts
}

proc inverter_span {device} {
    global contact_offset
    return [expr {[fingers $device] * ([part $device l] + 2 * $contact_offset)}]
}

# One squaring inverter in one half, between inner and outer contacts at distances from the
# axis. NMOS and PMOS fingers each stand on their own row and their gates meet on a poly bar
# at the track height, so that the two halves may differ in finger count and length. Drains
# join on metal 1 along the same height. Returns the gate contact and the drain columns.
proc draw_inverter {side inner nmos pmos channel track vss_y vddio_y} {
    global drawn
    set outer [expr {$inner + max([inverter_span $nmos], [inverter_span $pmos])}]
    set gates {}
    set drains {}
    foreach device [list $nmos $pmos] type {sg13_hv_nmos sg13_hv_pmos} {
        set w [finger_width $device]
        set l [part $device l]
        if {$type eq "sg13_hv_nmos"} {
            set y [expr {-$w / 2.0}]
            set rail $vss_y
            set stub [list 0.1 $track]
        } else {
            set y [expr {$channel + $w / 2.0}]
            set rail $vddio_y
            set stub [list $track [expr {$channel - 0.1}]]
        }
        set contacts [inverter_contacts $device [expr {$outer - [inverter_span $device]}]]
        foreach contact [lrange $contacts 0 end-1] next [lrange $contacts 1 end] {
            set gate [expr {([lindex $contact 0] + [lindex $next 0]) / 2.0}]
            dict incr drawn $device
            device ${device}_[dict get $drawn $device] $type [expr {$side * $gate}] $y w $w l $l
            rect poly [expr {$side * $gate - $l / 2.0}] [lindex $stub 0] [expr {$side * $gate + $l / 2.0}] [lindex $stub 1]
            lappend gates $gate
        }
        foreach contact $contacts {
            lassign $contact distance net
            set x [expr {$side * $distance}]
            if {$net eq "S"} {
                strap m1 $x $y $x $rail 0.26
            } else {
                rect m1 [expr {$x - 0.145}] [expr {min($y, $track - 0.15)}] [expr {$x + 0.145}] [expr {max($y, $track + 0.15)}]
                lappend drains $distance
            }
        }
    }

    # Gate bar and its contact, over the outer sources
    set gate_contact [expr {[tcl::mathfunc::max {*}$gates] + 0.25}]
    set low [expr {[tcl::mathfunc::min {*}$gates] - 0.2}]
    rect poly [expr {$side * $low}] [expr {$track - 0.15}] [expr {$side * $gate_contact}] [expr {$track + 0.15}]
    poly_contact [expr {$side * $gate_contact}] $track
    return [dict create inner $inner outer $outer gate $gate_contact drains [lsort -real $drains]]
}

# Stage A's side is drawn at x < 0 and stage B's as its mirror image. Rows from the bottom:
# VSS rail on the substrate tie, NMOS with their diffusion tops at y = 0 and gates contacted
# above, a channel with the A and B tracks in metal 2, PMOS with their diffusion bottoms at
# y = channel and gates contacted below, VDDIO rail on the n-well tie. Each latch PMOS gate is
# joined to the NMOS gate below it by poly across the channel. The squaring inverters come from
# the netlist by their connections, so that wider ones or longer chains redraw themselves.

proc draw_combiner {} {
    global contact_offset poly_contact_offset drawn
    set drawn [dict create]
    foreach name {M1 M2 M3 M4} {
        if {[fingers $name] != 1} {error "$name has ng > 1, which the drawing does not handle"}
        lassign [list [part $name w] [part $name l]] w($name) l($name)
    }
    if {$w(M1) != $w(M2) || $w(M3) != $w(M4)} {
        error "each latch device must be as wide as its starving device to share a contact"
    }
    set chains [dict create A [inverter_chain A {Y YB}] B [inverter_chain B {Y YB}]]
    set shape {}
    foreach node {A B} {
        set sizes {}
        foreach stage [dict get $chains $node] {
            foreach device [lrange $stage 0 1] {
                lappend sizes [list [part $device w] [part $device l] [fingers $device]]
            }
        }
        lappend shape $sizes
    }
    if {[lindex $shape 0] ne [lindex $shape 1]} {error "the squaring inverters of A and B differ"}

    set channel 3.2
    set track_a 1.95
    set track_b 1.25
    set node_spacing 0.9                 ;# inverter source to latch output, metal edge to edge
    set n_width $w(M1)
    set p_width $w(M3)
    foreach stage [dict get $chains A] {
        lassign $stage nmos pmos
        set n_width [expr {max($n_width, [finger_width $nmos])}]
        set p_width [expr {max($p_width, [finger_width $pmos])}]
    }
    set vss_y [expr {-$n_width - 0.7}]
    set vddio_y [expr {$channel + $p_width + 0.9}]

    # Squaring inverters from the axis outwards, the last of each chain innermost
    set outputs [dict create]
    set taps [dict create]
    foreach side {-1 1} node {A B} track [list $track_a $track_b] {
        set inner 0.6
        set placed {}
        foreach stage [lreverse [dict get $chains $node]] {
            lassign $stage nmos pmos
            set inverter [draw_inverter $side $inner $nmos $pmos $channel $track $vss_y $vddio_y]
            set placed [linsert $placed 0 $inverter]
            set inner [expr {[dict get $inverter outer] + 1.2}]
        }
        # Each drain bar runs on to the gate contact of the next inverter
        foreach inverter $placed next [lrange $placed 1 end] {
            set drains [dict get $inverter drains]
            set low [expr {$next eq "" ? [lindex $drains 0] : [dict get $next gate]}]
            strap m1 [expr {$side * $low}] $track [expr {$side * [lindex $drains end]}] $track
        }
        set port [lindex [dict get $chains $node] end 3]
        set drain_x [expr {$side * [lindex [dict get [lindex $placed end] drains] 0]}]
        dict set outputs $port [list $drain_x $track]
        # Inner drain contacts of the last inverter as {x bottom top}, NMOS first
        lassign [lindex [dict get $chains $node] end] nmos pmos
        set points {}
        foreach device [list $nmos $pmos] bottom [list [expr {-[finger_width $nmos]}] $channel] {
            set start [expr {[dict get [lindex $placed end] outer] - [inverter_span $device]}]
            foreach contact [inverter_contacts $device $start] {
                if {[lindex $contact 1] eq "D"} {
                    lappend points [list [expr {$side * [lindex $contact 0]}] $bottom \
                        [expr {$bottom + [finger_width $device]}]]
                    break
                }
            }
        }
        dict set taps $port $points
        dict set first $node [dict get [lindex $placed 0] gate]
        set inverter_outer [dict get [lindex $placed 0] outer]
    }

    # Columns of the left half, as distances from the axis
    set latch_reach [expr {max($l(M1), $l(M3)) / 2.0 + $contact_offset}]
    set latch_x [expr {$inverter_outer + 0.26 + $node_spacing + $latch_reach}]
    set starve_n_x [expr {[contact_x $latch_x $l(M1) 1] + $l(M2) / 2.0 + $contact_offset}]
    set starve_p_x [expr {[contact_x $latch_x $l(M3) 1] + $l(M4) / 2.0 + $contact_offset}]
    set edge [expr {max([contact_x $starve_n_x $l(M2) 1], [contact_x $starve_p_x $l(M4) 1]) + 0.6}]

    # Latch input devices, stacked on their starving devices through a shared contact
    set n_y [expr {-$w(M1) / 2.0}]
    set p_y [expr {$channel + $w(M3) / 2.0}]
    pair {M1 M5} sg13_hv_nmos 0 $latch_x $n_y w $w(M1) l $l(M1)
    pair {M3 M7} sg13_hv_pmos 0 $latch_x $p_y w $w(M3) l $l(M3)
    pair {M2 M6} sg13_hv_nmos 0 $starve_n_x $n_y w $w(M2) l $l(M2) topc 1
    pair {M4 M8} sg13_hv_pmos 0 $starve_p_x $p_y w $w(M4) l $l(M4) botc 1
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8} {dict incr drawn $name}

    foreach side {-1 1} node {A B} {
        set inner [expr {-$side}]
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
        poly_bridge $lat 0.1 [expr {$channel - 0.1}] [expr {min($l(M1), $l(M3))}]

        # Latch output, which drives this side's first inverter and the other latch's gate
        set drain_n [contact_x $lat $l(M1) $inner]
        set drain_p [contact_x $lat $l(M3) $inner]
        set node_x [expr {($drain_n + $drain_p) / 2.0}]
        rect m1 [expr {min($drain_n, $drain_p) - 0.145}] $n_y [expr {max($drain_n, $drain_p) + 0.145}] $p_y
        strap m1 $node_x $own_track [expr {$side * [dict get $first $node]}] $own_track
        via $node_x $own_track

        # Latch gate from the other side's node
        set latch_gate_x [expr {$lat + $side * 0.25}]
        set latch_via_x [expr {$lat + $side * 0.75}]
        poly_contact $latch_gate_x $other_track
        strap m1 $latch_gate_x $other_track $latch_via_x $other_track
        via $latch_via_x $other_track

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
    check_drawn

    # Each track runs from its own edge to the far latch gate, so A and B carry equal metal
    set reach [expr {$latch_x + 0.75 + 0.2}]
    strap m2 -$edge $track_a $reach $track_a
    strap m2 -$reach $track_b $edge $track_b

    # Rails and ties
    substrate_tie -$edge $edge $vss_y
    well_tie -$edge $edge $vddio_y
    rect nwell -[expr {$edge + 0.7}] [expr {$channel - 0.62}] [expr {$edge + 0.7}] [expr {$vddio_y + 0.9}]

    # Ports
    dict for {port point} $outputs {pin $port m1 {*}$point}
    pin A m2 -$edge $track_a
    pin B m2 $edge $track_b
    pin VDDIO m1 0 [expr {$vddio_y + 0.225}]
    pin VSS m1 0 [expr {$vss_y - 0.225}]
    return [dict create vss_y $vss_y vddio_y $vddio_y track_a $track_a track_b $track_b edge $edge \
        outputs $outputs taps $taps well_bottom [expr {$channel - 0.62}] well_top [expr {$vddio_y + 0.9}]]
}


# STAGE
# drico_stage is drawn with its output side at the right. NMOS rows hang from the middle VSS
# rail, which lies on the combiner's, and PMOS rows stand on the middle VDDIO rail 3 um above.
# The band between them is kept narrow, because S, SB, OUT and the pair drains cross it.

proc draw_stage {combiner} {
    global stage drawn
    set drawn [dict create]
    set vss_y [dict get $combiner vss_y]
    set vddio_y [expr {$vss_y + 3.0}]
    set stage [dict create vss_y $vss_y vddio_y $vddio_y \
        out_y [expr {([dict get $combiner track_a] + [dict get $combiner track_b]) / 2.0}] \
        nmos_bottom {} pmos_top {} power {} bus {} ring_ties {} drops {} pins {} breaks {}]
    reset_lines
    rail VSS $vss_y
    rail VDDIO $vddio_y

    # Metal 5 buses between sections. mdn and mdp keep a free slot from the x and dnb buses, which
    # run beside them past the whole output block. ng runs in the gain tail's section only.
    # The share device gates and the hysteresis straps and state nets follow on their own buses.
    set n_nets [concat {nb t {} dp {} dpb {} x ng mdn csn vsn} [dict keys [share_devices sg13_hv_nmos]] \
        [hysteresis_nets]]
    set p_nets [concat {pb {} dn {} dnb {} mdp csp vsp} [dict keys [share_devices sg13_hv_pmos]]]
    foreach side {-1 1} nets [list $n_nets $p_nets] {
        set y [expr {$side < 0 ? $vss_y - 2.3 : $vddio_y + 2.3}]
        foreach net $nets {
            if {$net ne ""} {dict set stage bus $net $y}
            set y [expr {$y + $side * 0.8}]
        }
    }

    set x [draw_references 0]
    set x [expr {max([draw_gain_tail $x], [draw_load_source $x])}]
    set x [draw_lending $x]
    set x [draw_hysteresis $x]
    set x [draw_inputs $x]

    set x [draw_mirror left $x]
    set x [draw_gain_pair $x]
    set x [draw_mirror right $x]
    set x [draw_clamp $x]
    set x [draw_state_column $x]
    draw_load_resistors
    check_drawn
    set width [on_grid $x]

    # RAILS AND WELL
    set bottom [on_grid [expr {[tcl::mathfunc::min {*}[dict values [dict get $stage nmos_bottom]]] - 1.2}]]
    set top [on_grid [expr {[tcl::mathfunc::max {*}[dict values [dict get $stage pmos_top]]] + 1.2}]]
    rail VSS $bottom
    rail VDDIO $top
    foreach y [list $bottom $vss_y] {substrate_tie 0.1 [expr {$width - 0.1}] $y}
    foreach y [list $vddio_y $top] {well_tie 0.1 [expr {$width - 0.1}] $y}
    rect nwell -0.6 [expr {$vddio_y - 1.0}] [expr {$width + 0.6}] [expr {$top + 1.0}]

    # Resistor rings
    foreach tie [dict get $stage ring_ties] {
        lassign $tie x1 x2 y
        rect m1 $x1 $bottom $x2 $y
    }

    # VSS drops to the outer rail
    foreach drop [dict get $stage drops] {
        lassign $drop net x y
        strap m2 $x $y $x $bottom
        via $x $bottom 1 2
    }

    # SUPPLY SPINES
    foreach entry [dict get $stage power] {
        lassign $entry net x ys
        set points {}
        foreach y $ys {lappend points t $y}
        if {$net eq "VSS"} {
            spine $net $x [concat [list r $bottom r $vss_y] $points]
        } else {
            spine $net $x [concat [list r $vddio_y r $top] $points]
        }
    }

    # PINS
    # INP and INN below the outer VSS rail, OUT at the right edge
    set pin_y [expr {$bottom - 1.0}]
    dict for {net point} [dict get $stage inputs] {
        lassign $point x y
        spine $net $x [list t $y t $pin_y]
        dict set stage pins $net [list $x $pin_y]
    }
    set out_y [dict get $stage out_y]
    line_point m5 OUT $out_y $width
    dict set stage pins OUT [list $width $out_y]

    draw_lines
    dict set stage width $width
    dict set stage bottom [expr {$pin_y - 0.2}]
    dict set stage top [expr {$top + 1.0}]
    return $stage
}

# CORE
# Stage A is placed left of the combiner and stage B right of it as the mirror image. INP, INN,
# HYS1 and HYS0 run below the stages, stage B taking INP and INN the other way round.

proc start_cell {name} {
    global drawing port_index
    set drawing $name
    set port_index 0
    cellname create $name
    load $name
}

proc draw_core {} {
    global labelled netlist_dir stage_netlist devices

    set labelled 0
    set devices [netlist_devices $netlist_dir/drico_combiner.spice]
    start_cell drico_combiner
    set combiner [draw_combiner]
    set devices [netlist_devices $stage_netlist]
    start_cell drico_stage
    set stage [draw_stage $combiner]

    set labelled 1
    start_cell drico_core
    reset_lines
    set width [dict get $stage width]
    set edge [dict get $combiner edge]
    set offset [expr {$edge + 1.0}]
    box values 0 0 0 0
    getcell drico_combiner child 0 0 parent 0 0
    select clear
    box values 0 0 0 0
    getcell drico_stage child ${width}um 0 parent -${offset}um 0
    select clear
    box values 0 0 0 0
    getcell drico_stage h child ${width}um 0 parent ${offset}um 0
    select clear

    # Stage x to core x, A plain and B mirrored
    set to_core [dict create A [list 1 [expr {-$width - $offset}]] B [list -1 [expr {$width + $offset}]]]

    # RAILS BETWEEN STAGES AND COMBINER
    # Metal only, because tie contacts may not overlap those of the cells
    set vss_y [dict get $combiner vss_y]
    set vddio_y [dict get $combiner vddio_y]
    set stage_vddio [dict get $stage vddio_y]
    foreach side {-1 1} {
        set outer [expr {$side * ($offset + 0.2)}]
        set inner [expr {$side * ($edge - 0.2)}]
        set riser [expr {$side * ($edge + 0.3)}]
        rect m1 [expr {min($outer, $inner)}] [expr {$vss_y - 0.3}] [expr {max($outer, $inner)}] [expr {$vss_y + 0.3}]
        rect m1 [expr {min($outer, $riser)}] [expr {$stage_vddio - 0.3}] [expr {max($outer, $riser)}] [expr {$stage_vddio + 0.3}]
        rect m1 [expr {$riser - 0.3}] [expr {$stage_vddio - 0.3}] [expr {$riser + 0.3}] [expr {$vddio_y + 0.3}]
        rect m1 [expr {min($riser, $inner)}] [expr {$vddio_y - 0.3}] [expr {max($riser, $inner)}] [expr {$vddio_y + 0.3}]
    }

    # STAGE OUTPUTS TO THE COMBINER INPUTS
    lassign [dict get $stage pins OUT] - out_y
    foreach side {-1 1} track [list [dict get $combiner track_a] [dict get $combiner track_b]] {
        set start [expr {$side * $offset}]
        set jog [expr {$side * ($edge + 0.75)}]
        via $start $out_y 2 5
        strap m2 $start $out_y $jog $out_y
        strap m2 $jog $out_y $jog $track
        strap m2 $jog $track [expr {$side * $edge}] $track
    }

    # INPUTS AND STRAPS
    # HYS0 lies between INN and INP
    lassign [dict get $stage pins INP] - pin_y
    set bus_y [dict create]
    foreach net {HYS1 INN HYS0 INP} offset {0.8 1.6 2.4 3.2} {
        dict set bus_y $net [expr {$pin_y - $offset}]
    }
    set joins [dict create A [list INP INP INN INN HYS1 HYS1 HYS0 HYS0] \
        B [list INP INN INN INP HYS1 HYS1 HYS0 HYS0]]
    foreach copy {A B} {
        lassign [dict get $to_core $copy] sign shift
        dict for {pin net} [dict get $joins $copy] {
            set x [expr {$shift + $sign * [lindex [dict get $stage pins $pin] 0]}]
            set y [dict get $bus_y $net]
            strap m4 $x $pin_y $x $y
            via $x $y 3 4
            line_point m3 $net $y $x
        }
    }

    # FEEDBACK
    # Y and YB run on metal 5 straight from the last inverter across the gaps to the FB and FBB
    # spines of both state columns. Y leaves from the middle of its NMOS drain contact and YB from
    # low on its PMOS drain contact, so that the tracks lie 4.5 um apart, clear of OUT at the
    # band and of the via pads at the ends of the FB and FBB spines.
    lassign [dict get $stage feedback FB] - - state_p_y
    lassign [lindex [dict get $combiner taps Y] 0] - bottom top
    set heights [dict create Y [expr {($bottom + $top) / 2.0}]]
    lassign [lindex [dict get $combiner taps YB] 1] - bottom top
    dict set heights YB [expr {min(($bottom + $top) / 2.0, $state_p_y - 0.7)}]
    if {[dict get $heights YB] < $bottom + 0.2} {error "YB track below its PMOS drain contact"}
    set joins [dict create A {FB Y FBB YB} B {FB YB FBB Y}]
    set spines {}
    foreach copy {A B} {
        lassign [dict get $to_core $copy] sign shift
        dict for {pin net} [dict get $joins $copy] {
            lappend spines [list $net [expr {$shift + $sign * [lindex [dict get $stage feedback $pin] 0]}]]
        }
    }
    foreach net {Y YB} tap {0 1} {
        set x [lindex [dict get $combiner taps $net] $tap 0]
        set y [dict get $heights $net]
        via $x $y 1 5
        line_point m5 $net $y $x
        foreach spine $spines {
            lassign $spine spine_net spine_x
            if {$spine_net ne $net} continue
            via $spine_x $y 4 5
            line_point m5 $net $y $spine_x
        }
    }
    draw_lines

    # PORTS
    # Order of spice/drico_core.spice
    pin INP m3 -3 [dict get $bus_y INP]
    pin INN m3 3 [dict get $bus_y INN]
    pin HYS1 m3 3 [dict get $bus_y HYS1]
    pin HYS0 m3 -3 [dict get $bus_y HYS0]
    foreach port {Y YB} {pin $port m1 {*}[dict get $combiner outputs $port]}
    pin VDDIO m1 0 $vddio_y
    pin VSS m1 0 $vss_y
    foreach copy {A B} {
        lassign [dict get $to_core $copy] sign shift
        foreach net {NBIAS NTAIL PBIAS PTAIL} {
            lassign [dict get $stage breaks $net] layer x y
            pin ${net}_$copy $layer [expr {$shift + $sign * $x}] $y
        }
    }
    return [dict create stage $stage combiner $combiner]
}

# RUN

proc write_core {out_dir} {
    global python script_dir
    set geometry [draw_core]

    # Written before Magic's DRC, because gds write after a DRC check of the cell leaves out
    # the pSD over rppd
    set gds $out_dir/drico_core.gds
    gds write $gds
    # Magic leaves EXTBlock off its poly resistors, so it is added to the written GDS
    puts [exec $python $script_dir/add_extblock.py $gds]

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "drico_core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    drc off
    puts "DRC drico_core: $errors Magic errors"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes], first at [lrange [lindex $boxes 0] 0 3]"
    }
    return $errors
}

# Magic carries on after a script error and exits 0, so failures leave through exit 1
if {[catch {write_core $out_dir} errors]} {
    puts stderr "layout: $errors"
    exit 1
}
if {$errors > 0} {exit 1}
quit -noprompt
