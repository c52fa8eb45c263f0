# capacitor units per schematic capacitor, which circuits/okefa_section.spice must repeat
# The count must be the square of an even number for the centroids to coincide exactly.
set cap_unit 26.8
set cap_units 4

cd [file dirname [file normalize [info script]]]
drc off
units microns
snap internal

proc um {value} { return [format "%.3fum" $value] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via of the given size centred on (x, y)
proc via {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Devices that share a ring line abut, and only the right-hand one puts contacts in it,
# because two offset contact arrays in one line merge into illegal contact bars.
proc place_device {name type w nf x y {right_contacts 1}} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$type $name w $w l 3 nf $nf m 1 guard 1 grc $right_contacts
}

proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# drawn half width of a device, on the 5 nm grid
# The generator centres each device, so every width must be on a 10 nm step.
proc half_width {w} { return [expr {round($w / 0.01) * 0.005}] }

# nauta cell geometry
set cell_width 33.16
set cell_height 12.4
set pmos_top 11.2
set columns {
    {lp 2.2   0.86 L 3.94 1 L}
    {cp 6.6   0.89 R 4.06 1 R}
    {ip 12.69 1.75  R 4    2 M}
    {in 20.47 1.75  L 4    2 M}
    {cn 26.56 0.89 L 4.06 1 L}
    {ln 30.96 0.86 R 3.94 1 R}
}

# source tie from a diffusion strip to the guard ring on that side
proc source_tie {x_centre y_centre half side outer} {
    set y1 [expr {$y_centre - $half + 0.07}]
    set y2 [expr {$y_centre + $half - 0.07}]
    if {$outer} {
        set inner 3.23
        set ring 3.97
    } else {
        set inner 1.54
        set ring 2.28
    }
    if {$side eq "L"} {
        paint_box metal1 [expr {$x_centre - $ring}] $y1 [expr {$x_centre - $inner}] $y2
    } else {
        paint_box metal1 [expr {$x_centre + $inner}] $y1 [expr {$x_centre + $ring}] $y2
    }
}

proc drain_x {x_centre side fingers} {
    if {$side eq "M"} { return $x_centre }
    set offset [expr {$fingers == 2 ? 3.38 : 1.69}]
    if {$side eq "L"} { return [expr {$x_centre - $offset}] }
    return [expr {$x_centre + $offset}]
}

proc draw_nauta {} {
    global columns pmos_top cell_width
    set nmos_bus 1.02
    set pmos_bus [expr {$pmos_top - 1.02}]

    # devices, nmos bottoms and pmos tops aligned
    foreach column $columns {
        lassign $column name x_centre width_n drain_n width_p fingers_p drain_p
        set height_n [expr {[half_width $width_n] + 0.59}]
        set height_p [expr {[half_width $width_p] + 0.59}]
        set left_n [expr {$x_centre - 2.2}]
        set left_p [expr {$x_centre - ($fingers_p == 2 ? 3.89 : 2.2)}]
        set right_n [expr {$name in {lp cn ln} ? 0 : 1}]
        place_device x${name}_n sg13_lv_nmos $width_n 1 $left_n 0 $right_n
        place_device x${name}_p sg13_lv_pmos $width_p $fingers_p $left_p [expr {$pmos_top - 2 * $height_p}] 0

        # sources to the rings
        set y_nmos $height_n
        set y_pmos [expr {$pmos_top - $height_p}]
        set side [expr {$drain_n eq "L" ? "R" : "L"}]
        source_tie $x_centre $y_nmos [half_width $width_n] $side 0
        if {$fingers_p == 2} {
            source_tie $x_centre $y_pmos [half_width $width_p] L 1
            source_tie $x_centre $y_pmos [half_width $width_p] R 1
        } else {
            set side [expr {$drain_p eq "L" ? "R" : "L"}]
            source_tie $x_centre $y_pmos [half_width $width_p] $side 0
        }

        # drains onto the row buses
        via via2 [drain_x $x_centre $drain_n 1] $nmos_bus
        via via2 [drain_x $x_centre $drain_p $fingers_p] $pmos_bus

        # gate stubs from the nmos top contact to the pmos bottom contact
        set gate_n [expr {2 * [half_width $width_n] + 0.81}]
        set gate_p [expr {$pmos_top - 2 * [half_width $width_p] - 0.81}]
        if {$fingers_p == 2} {
            set stubs [list [expr {$x_centre - 0.9}] [expr {$x_centre + 0.9}]]
        } else {
            set stubs [list $x_centre]
        }
        foreach x $stubs {
            via via2 $x $gate_n
            via via2 $x $gate_p
            paint_box metal3 [expr {$x - 0.15}] [expr {$gate_n - 0.15}] [expr {$x + 0.15}] [expr {$gate_p + 0.15}]
        }
    }

    # drain buses, outp on the left half and outn on the right
    paint_box metal3 0.36 [expr {$nmos_bus - 0.15}] 14.53 [expr {$nmos_bus + 0.15}]
    paint_box metal3 18.63 [expr {$nmos_bus - 0.15}] 32.80 [expr {$nmos_bus + 0.15}]
    paint_box metal3 0.36 [expr {$pmos_bus - 0.15}] 12.84 [expr {$pmos_bus + 0.15}]
    paint_box metal3 20.32 [expr {$pmos_bus - 0.15}] 32.80 [expr {$pmos_bus + 0.15}]

    # outputs up the cell edges
    paint_box metal3 0.36 [expr {$nmos_bus - 0.15}] 0.66 12.2
    paint_box metal3 32.50 [expr {$nmos_bus - 0.15}] 32.80 12.2

    # load inverter gates onto their own outputs
    paint_box metal3 0.36 3.4 2.35 3.7
    paint_box metal3 30.81 3.4 32.80 3.7

    # cross-coupled gates onto the opposite outputs
    paint_box metal4 6.45 4.0 32.80 4.3
    via via3 6.6 4.15
    via via3 32.65 4.15
    paint_box metal4 0.36 4.7 26.71 5.0
    via via3 0.51 4.85
    via via3 26.56 4.85

    # inputs and outputs to the top edge on metal4
    via via3 11.79 5.55
    via via3 21.37 5.55
    paint_box metal4 11.64 5.4 11.94 12.4
    paint_box metal4 21.22 5.4 21.52 12.4
    via via3 0.51 12.0
    via via3 32.65 12.0
    paint_box metal4 0.36 11.8 0.66 12.4
    paint_box metal4 32.50 11.8 32.80 12.4

    # supply rails on the ring lines
    paint_box metal1 0 -0.08 $cell_width 0.08
    paint_box metal1 0 [expr {$pmos_top - 0.08}] $cell_width [expr {$pmos_top + 0.08}]
}

# section geometry
set plate_gap 0.6
set channel_height 8.4
set bus_offsets {1.8 3.4 5.0 6.6}
# Bus orders alternate between channels, and between the two track sets of the cell channel,
# so that the side coupling from ip to qp and from in to qn is matched by ip to qn and in to qp.
set bus_orders {{qp ip in qn} {qn ip in qp}}
set dummy_width 4.4
set row_width [expr {4 * $cell_width + 2 * $dummy_width}]
set row_a_base 24.2
set row_a_top [expr {$row_a_base + $cell_height}]
set guard_y 37.9
set cap_bottom 40.0

# cell channel tracks, lower set for row B and upper set for row A
set lower_tracks {13.2 ladder_a 14.1 ladder_b 15.0 qp 15.9 ip 16.8 in 17.7 qn}
set upper_tracks {18.9 qp 19.8 in 20.7 ip 21.6 qn 22.5 ladder_b 23.4 ladder_a}

# one shorted dummy at a row end, every terminal on the guard ring
proc draw_dummy {name type w x y right_contacts} {
    place_device $name $type $w 1 $x $y $right_contacts
    set half [half_width $w]
    set x_centre [expr {$x + 2.2}]
    set y_centre [expr {$y + $half + 0.59}]
    source_tie $x_centre $y_centre $half L 0
    source_tie $x_centre $y_centre $half R 0
    paint_box metal1 [expr {$x_centre - 1.44}] [expr {$y_centre + $half + 0.115}] [expr {$x_centre + 1.44}] [expr {$y_centre + $half + 0.67}]
}

proc track_of {net} {
    if {$net in {qbp ibp iap qap}} { return ladder_a }
    if {$net in {qbn ibn ian qan}} { return ladder_b }
    return $net
}

proc track_y {tracks net} {
    foreach {y name} $tracks { if {$name eq $net} { return $y } }
    error "no track $net"
}

# common-centroid unit order: 2x2 blocks holding each capacitor once, alternating with
# their 180 degree rotation, so the centroid is exact when the block count is even
proc unit_type {row column} {
    set block [list {xcip xcqp} {xcqn xcin}]
    set local_row [expr {$row % 2}]
    set local_column [expr {$column % 2}]
    if {(($row / 2) + ($column / 2)) % 2} {
        set local_row [expr {1 - $local_row}]
        set local_column [expr {1 - $local_column}]
    }
    return [lindex $block $local_row $local_column]
}

# top plate net, bottom plate net
array set unit_nets {xcip {ip in} xcin {in ip} xcqp {qp qn} xcqn {qn qp}}

foreach file [glob -nocomplain *.mag] { file delete $file }
load okefa_nauta
cellname delete (UNNAMED)
draw_nauta
port_label outp metal4 0.51 12.3
port_label inn metal4 11.79 12.3
port_label inp metal4 21.37 12.3
port_label outn metal4 32.65 12.3
port_label vss metal1 9.6 0
port_label vreg metal1 4.4 $pmos_top

load okefa_section
cellname delete (UNNAMED)

# capacitor array size
set side [expr {2 * round(sqrt($cap_units))}]
set plate [expr {$cap_unit + 1.2}]
set pitch [expr {$plate + $plate_gap}]
set columns_total [expr {$side + 2}]
set cap_width [expr {$columns_total * $plate + ($columns_total - 1) * $plate_gap}]
set centre [expr {$cap_width / 2.0}]
set row_left [expr {$centre - $row_width / 2.0}]
set row_right [expr {$centre + $row_width / 2.0}]
set left_edge [expr {min(0.0, $row_left - 3.0)}]
set right_edge [expr {max($cap_width, $row_right + 3.0)}]

# cell rows: B upright, A flipped so that both face the channel
set names_b {xqb xiq2 xqi2 xib}
set names_a {xia xqi1 xiq1 xqa}
set nets_b {
    {qp qbn qbp qn}
    {qp in ip qn}
    {in qn qp ip}
    {ip ibn ibp in}
}
set nets_a {
    {ip ian iap in}
    {in qn qp ip}
    {qp in ip qn}
    {qp qan qap qn}
}
set stub_offsets {0.51 11.79 21.37 32.65}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$row_left + $dummy_width + $k * $cell_width}]
    getcell okefa_nauta child 0 0 parent [um $x] 0
    identify [lindex $names_b $k]
    getcell okefa_nauta v child 0 0 parent [um $x] [um $row_a_top]
    identify [lindex $names_a $k]

    # port stubs into the channel
    foreach offset $stub_offsets net [lindex $nets_b $k] {
        set x_stub [expr {$x + $offset}]
        set y_stub [track_y $lower_tracks [track_of $net]]
        paint_box metal4 [expr {$x_stub - 0.15}] [expr {$cell_height - 0.1}] [expr {$x_stub + 0.15}] [expr {$y_stub + 0.15}]
        via via3 $x_stub $y_stub
    }
    foreach offset $stub_offsets net [lindex $nets_a $k] {
        set x_stub [expr {$x + $offset}]
        set y_stub [track_y $upper_tracks [track_of $net]]
        paint_box metal4 [expr {$x_stub - 0.15}] [expr {$y_stub - 0.15}] [expr {$x_stub + 0.15}] [expr {$row_a_base + 0.1}]
        via via3 $x_stub $y_stub
    }
}

# row end dummies
set pmos_a_bottom [expr {$row_a_top - $pmos_top}]
set right_dummy [expr {$row_right - $dummy_width}]
draw_dummy dn_b_left sg13_lv_nmos 0.86 $row_left 0 0
draw_dummy dn_b_right sg13_lv_nmos 0.86 $right_dummy 0 1
draw_dummy dp_b_left sg13_lv_pmos 3.94 $row_left [expr {$pmos_top - 5.1}] 0
draw_dummy dp_b_right sg13_lv_pmos 3.94 $right_dummy [expr {$pmos_top - 5.1}] 1
draw_dummy dn_a_left sg13_lv_nmos 0.86 $row_left [expr {$row_a_top - 2.04}] 0
draw_dummy dn_a_right sg13_lv_nmos 0.86 $right_dummy [expr {$row_a_top - 2.04}] 1
draw_dummy dp_a_left sg13_lv_pmos 3.94 $row_left $pmos_a_bottom 0
draw_dummy dp_a_right sg13_lv_pmos 3.94 $right_dummy $pmos_a_bottom 1

# supplies: ring rails out to metal2 risers beside the rows
set vss_left [expr {$row_left - 2.5}]
set vss_right [expr {$row_right + 2.5}]
set vreg_left [expr {$row_left - 1.5}]
set vreg_right [expr {$row_right + 1.5}]
foreach {left right rails} [list $vss_left $vss_right [list 0 $row_a_top] $vreg_left $vreg_right [list $pmos_top $pmos_a_bottom]] {
    foreach y $rails {
        paint_box metal1 [expr {$left - 0.3}] [expr {$y - 0.08}] [expr {$right + 0.3}] [expr {$y + 0.08}]
        foreach x [list $left $right] {
            paint_box metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            via via1 $x $y
        }
    }
}
foreach x [list $vss_left $vss_right] {
    paint_box metal2 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] [expr {$guard_y + 0.3}]
}
foreach x [list $vreg_left $vreg_right] {
    paint_box metal2 [expr {$x - 0.3}] [expr {$pmos_top - 0.3}] [expr {$x + 0.3}] [expr {$pmos_a_bottom + 0.3}]
}

# guard ring between the cells and the capacitor array
set guard_left [expr {$left_edge - 6.5}]
set guard_right [expr {$right_edge + 6.5}]
box values [um $guard_left] [um [expr {$guard_y - 0.2}]] [um $guard_right] [um [expr {$guard_y + 0.2}]]
sg13g2::subconn_draw
paint_box metal2 $guard_left [expr {$guard_y - 0.3}] $guard_right [expr {$guard_y + 0.3}]
for {set x [expr {$guard_left + 1.0}]} {$x < $guard_right - 0.5} {set x [expr {$x + 4.0}]} {
    # clear of the riser vias
    if {abs($x - $vss_left) > 0.6 && abs($x - $vss_right) > 0.6} { via via1 $x $guard_y }
}
foreach x [list $vss_left $vss_right] { via via1 $x $guard_y }

# trunks of the node nets, metal5, p on the left and n on the right
set trunk_x [dict create ip [expr {$left_edge - 2.0}] qp [expr {$left_edge - 4.0}] \
    in [expr {$right_edge + 2.0}] qn [expr {$right_edge + 4.0}]]
set track_left [expr {$left_edge - 4.5}]
set track_right [expr {$right_edge + 4.5}]
proc row_bottom {row} {
    global cap_bottom plate plate_gap channel_height
    # rows 1 and 2, 3 and 4 and so on share a channel
    set channels [expr {$row / 2}]
    return [expr {$cap_bottom + $row * $plate + ($row - $channels) * $plate_gap + $channels * $channel_height}]
}
set channel_base [list]
for {set pair 0} {$pair < $side / 2} {incr pair} {
    lappend channel_base [expr {[row_bottom [expr {2 * $pair + 1}]] + $plate}]
}
set trunk_top [expr {[lindex $channel_base end] + [lindex $bus_offsets end] + 0.6}]
foreach net {ip in qp qn} {
    set x [dict get $trunk_x $net]
    set y_low [track_y $lower_tracks $net]
    paint_box metal5 [expr {$x - 0.5}] [expr {$y_low - 0.6}] [expr {$x + 0.5}] $trunk_top
    foreach y [list $y_low [track_y $upper_tracks $net]] {
        paint_box metal4 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
        via via3 [expr {$x - 0.25}] $y
        via via4 [expr {$x + 0.25}] $y
    }
}

# cell channel tracks, metal3
foreach {y net} [concat $lower_tracks $upper_tracks] {
    if {[string match ladder* $net]} continue
    paint_box metal3 $track_left [expr {$y - 0.25}] $track_right [expr {$y + 0.25}]
}
set ladder_ports {
    lower ladder_a qbp 0 21.37 ibp 3 21.37
    lower ladder_b qbn 0 11.79 ibn 3 11.79
    upper ladder_a iap 0 21.37 qap 3 21.37
    upper ladder_b ian 0 11.79 qan 3 11.79
}
set port_left [expr {$track_left - 2.0}]
set port_right [expr {$track_right + 2.0}]
foreach {set track left_net left_cell left_offset right_net right_cell right_offset} $ladder_ports {
    set y [track_y [set ${set}_tracks] $track]
    set x_left [expr {$row_left + $dummy_width + $left_cell * $cell_width + $left_offset}]
    set x_right [expr {$row_left + $dummy_width + $right_cell * $cell_width + $right_offset}]
    paint_box metal3 $port_left [expr {$y - 0.25}] [expr {$x_left + 0.25}] [expr {$y + 0.25}]
    paint_box metal3 [expr {$x_right - 0.25}] [expr {$y - 0.25}] $port_right [expr {$y + 0.25}]
    port_label $left_net metal3 [expr {$port_left + 0.2}] $y
    port_label $right_net metal3 [expr {$port_right - 0.2}] $y
}

# capacitor array, dummy ring around the active units
for {set row 0} {$row < $columns_total} {incr row} {
    for {set column 0} {$column < $columns_total} {incr column} {
        set x [expr {$column * $pitch}]
        set y [row_bottom $row]
        box values [um $x] [um $y] [um $x] [um $y]
        magic::gencell sg13g2::cap_cmim cap_${row}_$column w $cap_unit l $cap_unit
    }
}

# active units: top plate by TopMetal1 and TopVia1, bottom plate by a metal5 tab,
# both down to metal4 buses in the channel they share with the next row
for {set row 1} {$row <= $side} {incr row} {
    set lower [expr {$row % 2}]
    set channel [expr {($row - 1) / 2}]
    set base [lindex $channel_base $channel]
    set bus_nets [lindex $bus_orders [expr {$channel % 2}]]
    for {set column 1} {$column <= $side} {incr column} {
        set type [unit_type [expr {$row - 1}] [expr {$column - 1}]]
        lassign $unit_nets($type) top_net bottom_net
        set x [expr {$column * $pitch}]
        set y [row_bottom $row]
        set top_bus [expr {$base + [lindex $bus_offsets [lsearch $bus_nets $top_net]]}]
        set bottom_bus [expr {$base + [lindex $bus_offsets [lsearch $bus_nets $bottom_net]]}]
        if {$lower} {
            set tab [expr {$x + 4.82}]
            set tab_bottom [expr {$x + 9.5}]
            set via_side 1.0
            paint_box metal6 [expr {$tab - 0.82}] [expr {$y + $plate - 1.3}] [expr {$tab + 0.82}] [expr {$top_bus + 0.82}]
            paint_box metal5 [expr {$tab_bottom - 0.5}] [expr {$y + $plate - 0.1}] [expr {$tab_bottom + 0.5}] [expr {$bottom_bus + 0.3}]
        } else {
            set tab [expr {$x + $plate - 4.82}]
            set tab_bottom [expr {$x + $plate - 9.5}]
            set via_side -1.0
            paint_box metal6 [expr {$tab - 0.82}] [expr {$top_bus - 0.82}] [expr {$tab + 0.82}] [expr {$y + 1.3}]
            paint_box metal5 [expr {$tab_bottom - 0.5}] [expr {$bottom_bus - 0.3}] [expr {$tab_bottom + 0.5}] [expr {$y + 0.1}]
        }
        via via5 $tab $top_bus 0.62
        paint_box metal5 [expr {min($tab, $tab + $via_side) - 0.31}] [expr {$top_bus - 0.31}] [expr {max($tab, $tab + $via_side) + 0.31}] [expr {$top_bus + 0.31}]
        via via4 [expr {$tab + $via_side}] $top_bus
        via via4 $tab_bottom $bottom_bus
    }
}

# metal4 buses and their trunk vias
set channel 0
foreach base $channel_base {
    foreach offset $bus_offsets net [lindex $bus_orders [expr {$channel % 2}]] {
        set y [expr {$base + $offset}]
        paint_box metal4 $track_left [expr {$y - 0.5}] $track_right [expr {$y + 0.5}]
        via via4 [dict get $trunk_x $net] $y
    }
    incr channel
}

# dummy ring: plates joined round the ring, tied to vss through the guard
set last [expr {$columns_total - 1}]
set ring [list]
for {set column 0} {$column < $last} {incr column} { lappend ring [list 0 $column 0 [expr {$column + 1}]] }
for {set column 0} {$column < $last} {incr column} { lappend ring [list $last $column $last [expr {$column + 1}]] }
for {set row 0} {$row < $last} {incr row} { lappend ring [list $row 0 [expr {$row + 1}] 0] }
for {set row 0} {$row < $last} {incr row} { lappend ring [list $row $last [expr {$row + 1}] $last] }
foreach link $ring {
    lassign $link row1 column1 row2 column2
    set x1 [expr {$column1 * $pitch}]
    set y1 [row_bottom $row1]
    if {$row1 == $row2} {
        set x2 [expr {$column2 * $pitch}]
        paint_box metal5 [expr {$x1 + $plate - 0.1}] [expr {$y1 + 10}] [expr {$x2 + 0.1}] [expr {$y1 + $plate - 10}]
        paint_box metal6 [expr {$x1 + $plate - 1.3}] [expr {$y1 + 10}] [expr {$x2 + 1.3}] [expr {$y1 + $plate - 10}]
    } else {
        set y2 [row_bottom $row2]
        paint_box metal5 [expr {$x1 + 10}] [expr {$y1 + $plate - 0.1}] [expr {$x1 + $plate - 10}] [expr {$y2 + 0.1}]
        paint_box metal6 [expr {$x1 + 10}] [expr {$y1 + $plate - 1.3}] [expr {$x1 + $plate - 10}] [expr {$y2 + 1.3}]
        if {$y2 - $y1 - $plate > 5} {
            via via5 [expr {$x1 + $plate / 2.0}] [expr {($y1 + $plate + $y2) / 2.0}] 0.62
        }
    }
}
foreach column [list 0 $last] {
    set x [expr {$column * $pitch + $plate / 2.0}]
    paint_box metal5 [expr {$x - 1.0}] [expr {$guard_y - 0.3}] [expr {$x + 1.0}] [expr {$cap_bottom + 0.1}]
    paint_box metal4 [expr {$x - 1.0}] [expr {$guard_y - 0.3}] [expr {$x + 1.0}] [expr {$guard_y + 0.6}]
    paint_box metal3 [expr {$x - 1.0}] [expr {$guard_y - 0.3}] [expr {$x + 1.0}] [expr {$guard_y + 0.3}]
    via via4 [expr {$x + 0.6}] [expr {$guard_y + 0.3}]
    via via3 $x $guard_y
    via via2 [expr {$x - 0.6}] $guard_y
}

# ports
foreach net {ip in qp qn} {
    port_label $net metal5 [dict get $trunk_x $net] [expr {$cap_bottom - 1.0}]
}
port_label vss metal2 [expr {$guard_left + 3.0}] $guard_y
port_label vreg metal2 $vreg_left [expr {($pmos_top + $pmos_a_bottom) / 2.0}]

writeall force
gds write okefa_section
quit -noprompt
