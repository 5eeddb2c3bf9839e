# nrcore layout

drc off
snap internal
load nrcore

# Name the device models
set nlvt sky130_fd_pr__nfet_01v8_lvt
set nstd sky130_fd_pr__nfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set pstd sky130_fd_pr__pfet_01v8

# Convert microns to internal units (5 nm)
proc u {microns} {expr {int(round($microns * 200))}}

# Set the routing dimensions
set track_width [u 0.32]
set track_pitch [u 0.64]
set stub_width [u 0.26]
set trunk_width [u 0.4]
set trunk_pitch [u 0.8]
set unit_gap [u 0.42]
set channel_gap [u 0.5]
set ring_margin [u 0.8]
set row_gap [u 2.0]

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a square centred on (x, y)
proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Return the bounding box of one layer in the cell being edited
proc layer_bbox {layer} {
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# Make one transistor unit with the kit's generator, once for each size
proc mos_cell {model w l} {
    global cells
    set key "$model $w $l"
    if {![info exists cells($key)]} {
        set name [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 \
            guard 0 topc 1 botc 0]
        load $name
        select top cell
        set bbox [box values]
        set diff [layer_bbox [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]]
        set gate [layer_bbox pc]
        load nrcore
        set cells($key) [list $name $bbox $diff $gate]
    }
    return $cells($key)
}

# Expand a row pattern, one letter a unit
proc pattern {text legend} {
    set units {}
    foreach letter [split $text ""] {
        lappend units [dict get $legend $letter]
    }
    return $units
}

# Lay out a row of units from x = 0, diffusions centred on y = 0
proc mos_row {units} {
    global unit_gap
    set x 0
    set row [dict create cells {} terminals {} top 0 bottom 0]
    foreach unit $units {
        lassign $unit model w l drain gate source
        lassign [mos_cell $model $w $l] name bbox diff gate_box
        lassign $bbox bx1 by1 bx2 by2
        lassign $diff dx1 dy1 dx2 dy2
        lassign $gate_box gx1 gy1 gx2 gy2
        set ox [expr {$x - $bx1}]
        set oy [expr {-($dy1 + $dy2) / 2}]
        dict lappend row cells [list $name $ox $oy]
        dict lappend row terminals \
            [list [expr {$ox + $dx1 + [u 0.145]}] 0 down $drain] \
            [list [expr {$ox + $dx2 - [u 0.145]}] 0 down $source] \
            [list [expr {$ox + ($gx1 + $gx2) / 2}] [expr {$oy + ($gy1 + $gy2) / 2}] up $gate]
        dict set row top [expr {max([dict get $row top], $oy + $by2)}]
        dict set row bottom [expr {min([dict get $row bottom], $oy + $by1)}]
        set x [expr {$x + $bx2 - $bx1 + $unit_gap}]
    }
    dict set row width [expr {$x - $unit_gap}]
    return $row
}

# Lay out the poly resistor segments as one array of the kit's generator.
# The kit has no generator for W = 1 um, so the 0p69 one draws it, and Magic
# extracts the plain res_high_po with w=1 l=2.7.
proc resistor_row {top_nets bottom_nets} {
    set count [llength $top_nets]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        w 1.0 l 2.7 nx $count m 1 guard 0]
    load $name
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    lassign [layer_bbox ppolyres] rx1 ry1 rx2 ry2
    lassign [layer_bbox xpc] cx1 cy1 cx2 cy2
    load nrcore
    set segment [u 1.0]
    set pitch [expr {($rx2 - $rx1 - $segment) / ($count - 1)}]
    set ox [expr {-$bx1}]
    set row [dict create cells [list [list $name $ox 0]] terminals {} \
        top $by2 bottom $by1 width [expr {$bx2 - $bx1}]]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$ox + $rx1 + $segment / 2 + $i * $pitch}]
        dict lappend row terminals \
            [list $x [expr {($ry2 + $cy2) / 2}] up [lindex $top_nets $i]] \
            [list $x [expr {($ry1 + $cy1) / 2}] down [lindex $bottom_nets $i]]
    }
    return $row
}

# List the nets of one side of a row, in order of first use
proc channel_nets {row side} {
    set nets {}
    foreach terminal [dict get $row terminals] {
        lassign $terminal x y direction net
        if {$direction eq $side && $net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Place a row at (x, y) with its channels, in a guard ring tied to its supply
proc place_row {row x y ring supply} {
    global tracks track_pitch track_width stub_width channel_gap ring_margin

    # stack the channel below, the units and the channel above
    set below [channel_nets $row down]
    set above [channel_nets $row up]
    set below_top [expr {$y + $ring_margin + ([llength $below] - 1) * $track_pitch}]
    set y0 [expr {$below_top + $channel_gap - [dict get $row bottom]}]
    set above_bottom [expr {$y0 + [dict get $row top] + $channel_gap}]
    set above_top [expr {$above_bottom + ([llength $above] - 1) * $track_pitch}]

    # place the units
    foreach cell [dict get $row cells] {
        lassign $cell name ox oy
        box values [expr {$x + $ox}] [expr {$y0 + $oy}] [expr {$x + $ox}] [expr {$y0 + $oy}]
        getcell $name child 0 0
    }

    # run a metal1 stub from every terminal to the track of its net
    set spans [dict create]
    set half [expr {$stub_width / 2}]
    foreach terminal [dict get $row terminals] {
        lassign $terminal tx ty direction net
        set tx [expr {$x + $tx}]
        set ty [expr {$y0 + $ty}]
        if {$direction eq "down"} {
            set track_y [expr {$below_top - [lsearch $below $net] * $track_pitch}]
            rect metal1 [expr {$tx - $half}] [expr {$track_y - $track_width / 2}] \
                [expr {$tx + $half}] $ty
        } else {
            set track_y [expr {$above_bottom + [lsearch $above $net] * $track_pitch}]
            rect metal1 [expr {$tx - $half}] $ty \
                [expr {$tx + $half}] [expr {$track_y + $track_width / 2}]
        }
        square via1 $tx $track_y [u 0.26]
        set key [list $net $track_y]
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] low high
            dict set spans $key [list [expr {min($low, $tx)}] [expr {max($high, $tx)}]]
        } else {
            dict set spans $key [list $tx $tx]
        }
    }
    dict for {key span} $spans {
        lappend tracks [concat $key $span]
    }

    # draw the guard ring
    set x1 [expr {$x - $ring_margin}]
    set x2 [expr {$x + [dict get $row width] + $ring_margin}]
    set y2 [expr {$above_top + $ring_margin}]
    box values $x1 $y $x2 $y2
    if {$ring eq "ptap"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }

    # tie the ring to the supply tracks that cross its left side
    dict for {key span} $spans {
        lassign $key net track_y
        if {$net ne $supply} continue
        rect li [expr {$x1 - [u 0.13]}] [expr {$track_y - [u 0.2]}] \
            [expr {$x1 + [u 0.13]}] [expr {$track_y + [u 0.2]}]
        rect metal1 [expr {$x1 - [u 0.13]}] [expr {$track_y - [u 0.2]}] \
            [expr {$x1 + [u 0.13]}] [expr {$track_y + [u 0.2]}]
        square mcon $x1 $track_y [u 0.17]
        square via1 $x1 $track_y [u 0.26]
    }
    return $y2
}

# Interleave the diode pair and its tail (ABBA), dummies at the ends
set n_dummy [list $nlvt 4 1 VSS VSS VSS]
set pair [pattern DABBAD [dict create D $n_dummy \
    A [list $nlvt 4 1 D1 X TAIL] B [list $nlvt 4 1 D2 MID TAIL]]]
set tail [pattern DABBAD [dict create D $n_dummy \
    A [list $nlvt 4 1 TAIL VBN VSS] B [list $nlvt 4 1 TAIL VBN VSS]]]

# Spread bias M1 among the four M2 devices
set bias_pair [pattern DBBABBBBABBD [dict create D $n_dummy \
    A [list $nlvt 4 1 VBN VBN VSS] B [list $nlvt 4 1 VBP VBN NR]]]

# Interleave the mirror units. Odd unit counts cannot be mirrored about the
# centre, so each pattern has a dummy in the middle and matches the centroids.
# The hold switch of each mirror's input node sits at the left end of its
# row, so that D1, D2 and N7 need no track in another row.
set n_unit_dummy [list $nstd 0.42 1 VSS VSS VSS]
set lower_mirror [concat [list [list $nstd 1 0.15 N7 HX VSS]] \
    [pattern DBBABBABDAABABBBD [dict create D $n_unit_dummy \
    A [list $nstd 0.42 1 N7 N7 VSS] B [list $nstd 0.42 1 X N7 VSS]]]]
set p_unit_dummy [list $plvt 0.8 1 VDDA VDDA VDDA]
set upper_mirror [concat [list [list $pstd 1 0.15 D1 HXB VDDA]] \
    [pattern DBBABBABDAABABBBD [dict create D $p_unit_dummy \
    A [list $plvt 0.8 1 D1 D1 VDDM] B [list $plvt 0.8 1 X D1 VDDM]]]]
set cross_mirror [concat [list [list $pstd 1 0.15 D2 HXB VDDA]] \
    [pattern DABBABDAABABD [dict create D $p_unit_dummy \
    A [list $plvt 0.8 1 D2 D2 VDDM] B [list $plvt 0.8 1 N7 D2 VDDM]]]]

# List the switches and the bias start-up
set n_switches [list \
    [list $nstd 1 0.5 VBN PD VSS] \
    [list $nstd 0.42 0.5 SU PDB VSS] \
    [list $nstd 0.42 1 VBP ST SU] \
    [list $nlvt 2 1 ST VBN SD] \
    [list $nlvt 2 1 SD VBN VSS]]
set p_switches [list \
    [list $pstd 5 0.15 VDDM HX VDDA] \
    [list $pstd 5 0.15 VDDM HX VDDA] \
    [list $pstd 5 0.15 VDDM HX VDDA] \
    [list $pstd 5 0.15 VDDM HX VDDA] \
    [list $pstd 4 1 VBN VBP VDDA] \
    [list $pstd 4 1 VBP VBP VDDA] \
    [list $pstd 1 0.5 VBP PDB VDDA] \
    [list $pstd 0.42 0.5 ST PDB VDDA]]

# Interleave R and Rb segment by segment, dummies at both ends
set resistors [resistor_row \
    {VSS r1 rb1 r1 rb1 r3 rb3 r3 rb3 VSS} \
    {VSS X NR r2 rb2 r2 rb2 V2 VSS VSS}]

# Place the rows from the bottom up, each in its own guard ring so that every
# diffusion stays within the latch-up distance of a tap. The diode pair sits
# between the two PMOS mirrors, and the NMOS mirror next to the PMOS mirror
# that drives N7, so that the mirror nodes D1, D2 and N7, whose wiring adds to
# the diode's lag, each join neighbouring rows only.
puts "nrcore: placing rows"
set rows {}
foreach {units ring supply} [list \
    $resistors ptap VSS \
    [mos_row $bias_pair] ptap VSS \
    [mos_row $tail] ptap VSS \
    [mos_row $n_switches] ptap VSS \
    [mos_row $upper_mirror] ntap VDDA \
    [mos_row $pair] ptap VSS \
    [mos_row $cross_mirror] ntap VDDA \
    [mos_row $lower_mirror] ptap VSS \
    [mos_row $p_switches] ntap VDDA] {
    lappend rows [list $units $ring $supply]
}
set tracks {}
set left [u 2.0]
set top [expr {-$row_gap}]
foreach row $rows {
    lassign $row layout ring supply
    set top [place_row $layout $left [expr {$top + $row_gap}] $ring $supply]
}

# Place the start-up capacitor above the rows
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
load $cap
lassign [layer_bbox metal3] mx1 my1 mx2 my2
load nrcore
set cap_x [expr {$left + [u 2.0] - $mx1}]
set cap_y [expr {$top + $row_gap - $my1}]
box values $cap_x $cap_y $cap_x $cap_y
getcell $cap child 0 0

# Bring the bottom plate out to the left for ST
set plate_x [expr {$cap_x + $mx1}]
rect metal3 [expr {$plate_x - [u 1.2]}] [expr {$cap_y - [u 0.3]}] \
    [expr {$plate_x + [u 0.1]}] [expr {$cap_y + [u 0.3]}]
square via2 [expr {$plate_x - [u 0.7]}] $cap_y [u 0.28]
lappend tracks [list ST $cap_y [expr {$plate_x - [u 0.7]}] [expr {$plate_x - [u 0.7]}]]

# Give a metal3 trunk to every port and to nets used in two channels. The
# diode's mirror nodes and X take the trunks nearest to the rows, since every
# track of a trunk's net runs out to it.
set ports {VDDA VSS PD PDB HX HXB X V2 MID VBN VBP}
set trunk_nets {D1 D2 N7 VDDM X}
set uses [dict create]
foreach track $tracks {
    dict incr uses [lindex $track 0]
}
foreach net [concat $ports [lsort [dict keys $uses]]] {
    if {$net ni $trunk_nets && ($net in $ports || [dict get $uses $net] > 1)} {
        lappend trunk_nets $net
    }
}
set trunk_x [dict create]
set x [expr {$left - $ring_margin - [u 1.5]}]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    set x [expr {$x - $trunk_pitch}]
}

# Draw the tracks on metal2, joined to their trunks
set spans [dict create]
foreach track $tracks {
    lassign $track net y low high
    set x2 [expr {$high + [u 0.3]}]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        rect metal2 [expr {$tx - [u 0.3]}] [expr {$y - $track_width / 2}] \
            $x2 [expr {$y + $track_width / 2}]
        square via2 $tx $y [u 0.28]
        dict lappend spans $net $y
    } else {
        rect metal2 [expr {$low - [u 0.3]}] [expr {$y - $track_width / 2}] \
            $x2 [expr {$y + $track_width / 2}]
    }
}

# Run the top plate on metal4 to the VDDA trunk
set y [expr {$cap_y + [u 1.5]}]
set tx [dict get $trunk_x VDDA]
rect metal4 [expr {$tx - [u 0.3]}] [expr {$y - [u 0.3]}] $cap_x [expr {$y + [u 0.3]}]
square via3 $tx $y [u 0.32]
dict lappend spans VDDA $y

# Draw the trunks, and label the ports at their top ends
set half [expr {$trunk_width / 2}]
foreach net $trunk_nets {
    set tx [dict get $trunk_x $net]
    set ys [dict get $spans $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - [u 0.3]}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + [u 0.3]}]
    rect metal3 [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
    if {$net in $ports} {
        box values [expr {$tx - $half}] [expr {$y2 - $trunk_width}] [expr {$tx + $half}] $y2
        label $net n metal3
        port make
    }
}

# Write the layout
file mkdir build/layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "nrcore: %.2f um by %.2f um, writing build/layout/nrcore.gds" \
    [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write build/layout/nrcore.gds
quit -noprompt
