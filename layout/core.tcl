# newel-sram core layout

# Take box values in internal units (5 nm); under the kit's lambda snap they read as 10 nm
units internal
snap internal

# Inverter 2 pull-up (M4) channel length, um
set m4_length 0.25

# Bitcell pitch, um; cells stack mirrored, sharing the rbl row at y = 0 and the wbl row at the top
set cell_width 3.45
set cell_height 3.025

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
    paint $layer
}

proc cut {layer x y {size 0.17}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
    label $name c $layer
    port make
}

# Contact a word line gate at the cell's left edge
proc word_line_contact {y} {
    cut pc 0.235 $y
    rect li 0.07 [expr {$y - 0.085}] 0.40 [expr {$y + 0.085}]
    cut mcon 0.235 $y
    rect m1 0.075 [expr {$y - 0.13}] 0.395 [expr {$y + 0.13}]
}

# Run a word line on metal 2 across the whole cell
proc word_line {name y} {
    global cell_width
    cut via1 0.235 $y 0.26
    rect m2 0 [expr {$y - 0.13}] $cell_width [expr {$y + 0.13}]
    pin $name m2 [expr {$cell_width - 0.3}] [expr {$y - 0.13}] $cell_width [expr {$y + 0.13}]
}

# Draw the devices and the wiring that every variant shares
proc cell_devices {} {
    global m4_length

    # Draw the nfet column, bottom to top: M7 M1, then M2 M5 M6
    rect ndiff 0.95 -0.145 1.37 0.365
    rect ndiff 0.95 0.365 1.79 1.05
    rect ndiff 0.95 1.32 1.37 2.395
    rect ndiff 0.95 2.395 1.79 3.17

    # Draw the pfet column, M3 then M4
    rect pdiff 2.39 0.155 2.81 1.015
    rect pdiff 2.39 1.015 3.23 2.14
    rect nwell 2.21 -0.025 3.41 3.05

    # Tap the wells
    rect ptap 0.10 1.05 0.44 1.65
    rect ntap 2.39 2.45 2.81 2.85

    # Draw the rwl gate (M7)
    rect poly 0.07 0.14 1.50 0.29
    rect poly 0.07 0.125 0.40 0.395

    # Draw the X gate (M1 and the long M3)
    rect poly 0.51 0.615 1.90 0.765
    rect poly 0.51 0.605 0.84 0.875
    rect poly 1.90 0.44 2.94 0.94

    # Draw the Q gate (M2 and M4)
    set half [expr {$m4_length / 2.0}]
    rect poly 0.82 1.605 1.90 1.755
    rect poly 1.90 1.50 2.23 1.77
    rect poly 2.10 [expr {1.68 - $half}] 3.36 [expr {1.68 + $half}]

    # Draw the lcl gate (M5, low threshold) and the wwl gate (M6)
    rect poly 0.07 2.17 1.50 2.32
    rect poly 0.07 2.11 0.40 2.38
    rect nfetlvt 0.95 2.17 1.37 2.32
    rect poly 0.07 2.735 1.92 2.885
    rect poly 0.07 2.635 0.40 2.905

    # Cut the diffusion and poly contacts
    foreach y {0 0.43 0.905 1.465 1.995 2.46 3.025} { cut ndc 1.16 $y }
    foreach y {0.30 1.08 1.995} { cut pdc 2.60 $y }
    cut psc 0.27 1.35
    cut nsc 2.60 2.65
    cut pc 0.675 0.74
    cut pc 2.065 1.635

    # Join Q's drains to the M2/M4 gate through the gap
    rect li 0.995 0.345 2.685 0.515
    rect li 2.515 0.135 2.685 0.515
    rect li 1.98 0.345 2.15 1.72
    rect li 1.90 1.55 2.23 1.72

    # Join QB
    rect li 0.995 1.91 2.765 2.08

    # Take X from M5 and M6 down the left side to the M1/M3 gate
    rect li 0.59 2.375 1.325 2.545
    rect li 0.59 0.575 0.76 2.545

    # Pad the sources, taps and shared bitline rows
    rect li 1.075 0.74 1.245 1.07
    rect li 1.075 1.30 1.245 1.63
    rect li 2.515 0.915 2.685 1.245
    rect li 0.185 1.185 0.355 1.515
    rect li 2.515 2.485 2.685 2.815
    rect li 0.995 -0.085 1.695 0.085
    rect li 0.995 2.94 1.325 3.11
    foreach y {0.26 2.245 2.77} { word_line_contact $y }

    # Run vss, rbl and the cell supply on metal 1
    rect m1 1.045 -0.145 1.275 3.17
    rect m1 1.415 -0.145 1.645 3.17
    rect m1 2.485 -0.145 2.715 3.17
    cut mcon 1.16 0.905
    cut mcon 1.53 0
    cut mcon 2.60 2.65
    cut mcon 0.27 1.35
    rect m1 0.125 1.235 1.275 1.465
}

# Data cell: ports wbl rbl wwl rwl lcl vdda vss, pitch 3.45 x 3.025 um
proc draw_bitcell {} {
    cell_devices

    # Tie M2's source and the supply
    cut mcon 1.16 1.465
    cut mcon 2.60 1.08

    # Add the write bitline
    rect li 0.995 2.94 2.065 3.11
    cut mcon 1.90 3.025
    rect m1 1.785 -0.145 2.015 3.17

    word_line rwl 0.26
    word_line lcl 2.245
    word_line wwl 2.77
    pin wbl m1 1.785 1.2 2.015 1.5
    pin rbl m1 1.415 1.2 1.645 1.5
    pin vss m1 1.045 1.6 1.275 1.9
    pin vdda m1 2.485 1.2 2.715 1.5
}

# Replica cell: ports rbl rwl wwl lcl vdd vss, pitch 3.45 x 3.025 um, stacked as the bitcell.
# QB, M2's source and drain, and M4's drain sit on vdd; M6's drain (the write bitline) sits on vss.
# There is no write bitline track, and x = 1.785 to 2.015 um is free on metal 1.
proc draw_replica_cell {} {
    cell_devices

    # Tie QB and M2 to vdd
    rect li 1.075 1.30 1.245 2.08
    rect li 2.515 0.915 2.685 2.08
    cut mcon 2.60 1.08

    # Tie the write bitline contact to vss
    cut mcon 1.16 3.025

    word_line rwl 0.26
    word_line lcl 2.245
    word_line wwl 2.77
    pin rbl m1 1.415 1.2 1.645 1.5
    pin vss m1 1.045 1.6 1.275 1.9
    pin vdd m1 2.485 1.2 2.715 1.5
}

# Dummy cell for the ends of a replica column: ports rbl vdd vss, pitch 3.45 x 3.025 um.
# Every gate, source and drain is on vss except M7's drain on rbl, so it loads rbl as an
# unselected cell does. Its nwell tap stays on the supply track (vdd), because the nwell runs
# on into the neighbouring replica cell. Word lines end at the cell's own metal 1 strap to vss,
# and there is no metal 2. Its other six devices have source and drain on vss, so LVS drops
# them and a schematic of M7 alone matches.
proc draw_dummy_cell {} {
    cell_devices

    # Tie Q, QB, X and the inverter supply to vss
    rect li 1.075 0.345 1.245 2.08
    rect li 2.515 0.915 2.685 2.08
    rect li 0.185 1.27 0.76 1.44
    cut mcon 1.16 1.465
    cut mcon 1.16 3.025

    # Strap the word line gates to vss
    rect m1 0.075 0.13 0.395 2.90

    pin rbl m1 1.415 1.2 1.645 1.5
    pin vss m1 1.045 1.6 1.275 1.9
    pin vdd m1 2.485 1.2 2.715 1.5
}

# Draw one transistor with a vertical gate.
# Returns the x of its left and right contact columns and the y of their contacts.
proc mos {type x y w l} {
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nfet" ? "ndc" : "pdc"}]
    # Leave 0.285 um of diffusion each side: contact spacing, contact and end enclosure
    set gate [expr {$x + 0.285}]
    rect $diff $x $y [expr {$gate + $l + 0.285}] [expr {$y + $w}]
    rect poly $gate [expr {$y - 0.13}] [expr {$gate + $l}] [expr {$y + $w + 0.13}]
    if {$type eq "pfetlvt"} {
        rect pfetlvt $gate $y [expr {$gate + $l}] [expr {$y + $w}]
    }

    set count [expr {max(1, int(($w - 0.29) / 0.34) + 1)}]
    set first [expr {$y + ($w - 0.17 - 0.34 * ($count - 1)) / 2.0 + 0.085}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} { lappend rows [expr {$first + 0.34 * $i}] }
    set source [expr {$x + 0.145}]
    set drain [expr {$gate + $l + 0.14}]
    foreach column [list $source $drain] {
        foreach row $rows { cut $contact $column $row }
        rect li [expr {$column - 0.085}] [expr {$first - 0.165}] [expr {$column + 0.085}] [expr {[lindex $rows end] + 0.165}]
    }
    return [list $source $drain $rows]
}

# Contact a gate beside its device, with a metal 1 pad
proc gate_contact {x y} {
    cut pc $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    cut mcon $x $y
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
}

# Pad a kit cell's pin on metal 1, with a via to metal 2 unless told otherwise
proc pin_pad {x y {via 1}} {
    cut mcon $x $y
    if {$via} {
        via $x $y
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# Drop a via from metal 2 to metal 1, its pads long across and along a track
proc via {x y} {
    cut via1 $x $y 0.26
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Run a metal 2 track, 0.2 um wide
proc track {x y1 y2} {
    rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc place {cell x y {orientation ""}} {
    set point [list [expr {round($x * 200)}] [expr {round($y * 200)}]]
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent {*}$point
    } else {
        getcell $cell $orientation child 0 0 parent {*}$point
    }
}

# Column: ports din clk pre_b park sae dout, rwl/wwl/lcl 0 to 15 at both edges, vdd vdda vss.
# Three rows of periphery (write driver, output flop, precharge and sense devices) sit below
# 16 bitcells whose bottom row starts at y = 10.1 um.
proc draw_column {} {
    global cell_width cell_height
    set kit sky130_fd_sc_hd

    # Start the cells 1.3 um above the sense row's nwell (vdd), apart from their own (vdda)
    set base 10.1

    # Place the write driver row: data flop, then the nor2 that drives wbl
    place ${kit}__tapvpwrvgnd_1 0 0
    place ${kit}__dfxbp_1 0.46 0
    place ${kit}__nor2_2 9.20 0
    place ${kit}__tapvpwrvgnd_1 11.50 0

    # Place the output row, flipped onto the shared vdd rail
    place ${kit}__tapvpwrvgnd_1 0 5.44 v
    place ${kit}__dfxtp_1 0.46 5.44 v
    place ${kit}__buf_2 7.82 5.44 v
    place ${kit}__tapvpwrvgnd_1 9.66 5.44 v

    # Lay the precharge and sense row on the kit's rail pitch
    place ${kit}__tapvpwrvgnd_1 0 5.44
    place ${kit}__tapvpwrvgnd_1 11.50 5.44
    rect m1 0 5.20 11.96 5.68
    rect m1 0 7.92 11.96 8.40
    rect nwell 0 6.745 11.96 8.76

    # Draw the sense inverter, a low-threshold pfet and a long nfet on one gate (rbl).
    # This row's nfets sit low so that their n implant merges with the output row's.
    set sense_n [mos nfet 1.0 5.755 0.42 1.0]
    set sense_p [mos pfetlvt 1.325 7.0 1.5 0.35]
    rect poly 1.61 6.305 1.96 6.87
    rect poly 1.62 6.505 1.95 6.775
    cut pc 1.785 6.64
    rect li 1.62 6.555 1.95 6.725
    cut mcon 1.785 6.64
    rect m1 1.67 6.495 1.90 7.25

    # Draw the precharge pfet (pre_b) and the park nfet (park), gates contacted on the source side
    set precharge [mos pfet 3.0 7.1 1.0 0.15]
    rect poly 3.035 6.505 3.435 6.775
    rect poly 3.285 6.505 3.435 7.0
    gate_contact 3.20 6.64
    set park [mos nfet 9.835 5.755 0.42 0.15]
    rect poly 10.12 6.505 10.52 6.775
    rect poly 10.12 6.305 10.27 6.775
    gate_contact 10.355 6.64

    # Tie the sources to the rails
    foreach x [list [lindex $sense_n 0] [lindex $park 1]] {
        cut mcon $x 5.965
        rect m1 [expr {$x - 0.145}] 5.60 [expr {$x + 0.145}] 6.08
    }
    foreach x [list [lindex $sense_p 0] [lindex $precharge 0]] {
        rect li [expr {$x - 0.085}] 7.6 [expr {$x + 0.085}] 8.245
        cut mcon $x 8.16
    }

    # Take the sense node from both drains down to the output flop
    rect li 2.34 5.80 2.51 7.10
    rect li 2.015 6.93 2.51 7.10
    cut mcon 2.425 6.10
    rect m1 2.295 5.93 2.555 6.27
    via 2.425 6.10
    track 2.425 4.36 6.27

    # Join rbl: sense gate, precharge and park drains, and the cells' read bitline
    rect li 3.49 6.95 3.66 7.27
    rect li 9.895 5.80 10.065 7.27
    cut mcon 3.575 7.105
    cut mcon 9.98 7.105
    rect m1 1.37 6.96 10.10 7.25
    via 1.53 7.105
    track 1.53 6.96 8.98
    via 1.53 8.85
    rect m1 1.415 8.69 1.645 [expr {$base - 0.1}]

    # Take wbl from the nor2 up the right side and across below the cells
    pin_pad 10.815 1.87
    track 10.815 1.74 9.63
    rect m2 2.17 9.37 10.915 9.63
    via 2.30 9.50
    rect m1 1.785 9.37 2.43 9.63
    rect m1 1.785 9.37 2.015 [expr {$base - 0.1}]

    # Take the cells' vss down to the periphery ground rail
    rect m1 0.57 9.70 1.275 9.96
    rect m1 1.045 9.70 1.275 [expr {$base - 0.1}]
    via 0.70 9.83
    track 0.70 5.31 9.96
    via 0.70 5.44

    # Route data_b and held inside their rows
    pin_pad 8.97 1.605 0
    pin_pad 9.435 1.19 0
    rect m1 8.825 1.49 9.58 1.72
    rect m1 9.29 1.075 9.58 1.72
    pin_pad 7.495 4.93 0
    pin_pad 8.05 4.25 0
    rect m1 7.35 4.815 8.195 5.045
    rect m1 7.905 4.135 8.195 5.045

    # Pad the flop pins
    pin_pad 0.69 1.19
    pin_pad 1.97 0.95
    pin_pad 0.69 4.25 0
    rect m1 0.09 4.12 0.835 4.38
    via 0.25 4.25
    pin_pad 1.97 4.49 0
    rect m1 1.825 4.36 2.585 4.62
    via 2.425 4.49
    pin_pad 8.965 4.93
    pin_pad 10.355 1.19
    via 3.20 6.64
    via 10.355 6.64

    # Bring the ports to the bottom edge
    foreach {name x top} {clk 0.69 1.32 din 1.97 1.08 sae 0.25 4.38 dout 8.965 5.06 pre_b 3.20 6.77 park 10.355 6.77} {
        track $x 0 $top
        pin $name m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3
    }

    # Strap the rails of the three rows
    track 5.60 -0.13 5.57
    via 5.60 0
    via 5.60 5.44
    track 6.20 2.59 8.29
    via 6.20 2.72
    via 6.20 8.16

    # Stack the cells, mirrored in pairs, and run their word lines on to the column's right edge,
    # because the periphery rows set the column's width and the columns abut in the array.
    set column_width 11.96
    set top [expr {$base + 16 * $cell_height}]
    for {set row 0} {$row < 16} {incr row} {
        if {$row % 2} {
            set origin [expr {$base + ($row + 1) * $cell_height}]
            place bitcell 0 $origin v
            set lines [list rwl [expr {$origin - 0.26}] lcl [expr {$origin - 2.245}] wwl [expr {$origin - 2.77}]]
        } else {
            set origin [expr {$base + $row * $cell_height}]
            place bitcell 0 $origin
            set lines [list rwl [expr {$origin + 0.26}] lcl [expr {$origin + 2.245}] wwl [expr {$origin + 2.77}]]
        }
        foreach {name y} $lines {
            rect m2 $cell_width [expr {$y - 0.13}] $column_width [expr {$y + 0.13}]
            pin $name$row m2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
            box values {*}[lmap v [list [expr {$column_width - 0.3}] [expr {$y - 0.13}] $column_width [expr {$y + 0.13}]] {expr {round($v * 200)}}]
            label $name$row c m2
        }
    }

    # Label the supplies
    pin vss m1 3.0 -0.24 3.4 0.24
    pin vdd m1 3.0 2.48 3.4 2.96
    pin vdda m1 2.485 [expr {$top - 1.0}] 2.715 [expr {$top - 0.5}]
}

# Start a cell afresh, so that an old copy under build/layout is not read back
proc new_cell {name} {
    file delete -force build/layout/$name.mag
    load $name -silent
}

# Save the edit cell under build/layout; saving by path would put the path in the cell's name
proc save_cell {name} {
    set here [pwd]
    cd build/layout
    save $name
    cd $here
}

# Build one bitcell variant from its drawing proc and save it under build/layout
proc make_cell {name drawing} {
    global cell_width cell_height
    new_cell $name
    $drawing
    property FIXED_BBOX "0 0 [expr {round($cell_width * 200)}] [expr {round($cell_height * 200)}]"
    save_cell $name
    puts "core: drew $name"
}

# Replica

set replica_stdcells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Paint one rectangle, in um whatever the units setting
proc paint_rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# Paint a rectangle centred on a point
proc paint_at {layer x y half_width half_height} {
    paint_rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Drop from local interconnect to a met2 pad
# The met1 pad is tall by default and wide near a cell's power rail.
proc li_to_met2 {x y {shape tall}} {
    paint_at viali $x $y 0.085 0.085
    if {$shape eq "tall"} {
        paint_at metal1 $x $y 0.13 0.16
    } else {
        paint_at metal1 $x $y 0.16 0.13
    }
    paint_at via1 $x $y 0.13 0.13
    paint_at metal2 $x $y 0.13 0.16
}

# Drop from met1 to a met2 pad
proc met1_to_met2 {x y} {
    paint_at metal1 $x $y 0.16 0.13
    paint_at via1 $x $y 0.13 0.13
    paint_at metal2 $x $y 0.13 0.16
}

# Drop from met2 to a met3 pad
proc met2_to_met3 {x y} {
    paint_at metal2 $x $y 0.14 0.185
    paint_at via2 $x $y 0.14 0.14
    paint_at metal3 $x $y 0.165 0.165
}

# Vertical met2 wire, as wide as a via pad to leave no notch between close pads
proc met2_vertical {x y1 y2} {
    paint_rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Horizontal met1 wire, as wide as a via pad
proc met1_horizontal {y x1 x2} {
    paint_rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
}

# Draw a transistor with a vertical gate
# The source is on the left and the drain on the right. The gate contact sits above the diffusion, and
# local interconnect takes it back over the source to a met2 pad at the source's x, so that the gate and
# drain pads stand 0.44 um apart or more. The source strap runs down to the supply line at supply_y.
# Returns the gate pad and the drain pad as x y x y.
proc draw_mos {type x y width length supply_y} {
    set diffusion [dict get {nfet ndiff pfet pdiff pfetlvt pdiff} $type]
    set contact [dict get {nfet ndiffc pfet pdiffc pfetlvt pdiffc} $type]
    set gate_left [expr {$x + 0.29}]
    set gate_right [expr {$gate_left + $length}]
    set right [expr {$gate_right + 0.29}]
    set top [expr {$y + $width}]
    set source_x [expr {$x + 0.145}]
    set drain_x [expr {$gate_right + 0.145}]
    set gate_x [expr {($gate_left + $gate_right) / 2.0}]

    # Paint the diffusion and gate
    paint_rect $diffusion $x $y $right $top
    paint_rect $type $gate_left $y $gate_right $top
    paint_rect poly $gate_left [expr {$y - 0.13}] $gate_right [expr {$top + 0.13}]

    # Contact the source and drain
    foreach contact_x [list $source_x $drain_x] {
        paint_rect $contact [expr {$contact_x - 0.085}] [expr {$y + 0.06}] \
            [expr {$contact_x + 0.085}] [expr {$top - 0.06}]
        paint_rect locali [expr {$contact_x - 0.085}] [expr {$y - 0.02}] \
            [expr {$contact_x + 0.085}] [expr {$top + 0.02}]
    }

    # Contact the gate and strap it over the source
    set pad_y [expr {$top + 0.32}]
    paint_rect poly [expr {min($gate_left, $gate_x - 0.165)}] [expr {$top + 0.13}] \
        [expr {max($gate_right, $gate_x + 0.165)}] [expr {$pad_y + 0.135}]
    paint_at polycont $gate_x $pad_y 0.085 0.085
    paint_rect locali [expr {$source_x - 0.085}] [expr {$pad_y - 0.085}] \
        [expr {$gate_x + 0.165}] [expr {$pad_y + 0.085}]
    li_to_met2 $source_x $pad_y

    # Bring the drain up
    set drain_y [expr {$y + $width / 2.0}]
    li_to_met2 $drain_x $drain_y

    # Strap the source to the supply line
    paint_rect locali [expr {$source_x - 0.085}] [expr {$supply_y - 0.085}] \
        [expr {$source_x + 0.085}] [expr {$y + 0.06}]
    paint_at viali $source_x $supply_y 0.085 0.085

    return [list $source_x $pad_y $drain_x $drain_y]
}

# Kit cell widths and the pin spots used, in the cell's own um
# A pin whose spot stands above another pin of the cell takes a met1 jog to a free x (the third value).
set stdcell_views {
    tapvpwrvgnd_1 {0.46 {}}
    nand3_1 {1.84 {A {1.615 1.19} B {1.155 1.19} C {0.235 1.19} Y {0.695 0.51}}}
    nand2_1 {1.38 {A {1.145 1.19} B {0.225 1.19} Y {0.685 0.85}}}
    o21ai_1 {1.84 {A1 {0.235 1.19} A2 {0.695 1.19} B1 {1.61 1.53} Y {1.155 1.87}}}
    inv_1 {1.38 {A {0.445 1.19} Y {0.905 1.19}}}
    a21oi_1 {1.84 {A1 {1.15 0.85} A2 {1.61 1.19} B1 {0.23 1.19} Y {0.23 1.87 0.69}}}
    nor2_1 {1.38 {A {1.15 1.19} B {0.23 1.19} Y {0.235 2.21 0.69}}}
    nor3_1 {1.84 {A {1.615 0.85} B {0.695 1.53} C {0.235 1.19} Y {0.235 2.21 1.155}}}
    and2_1 {2.30 {A {0.69 1.19} B {1.15 1.19} X {2.07 1.19}}}
    and2_2 {2.76 {A {0.69 1.19} B {1.15 1.19} X {2.07 1.19}}}
    nor2b_2 {3.22 {A {0.695 1.19} B_N {2.995 1.19} Y {1.615 0.51}}}
    clkbuf_4 {2.76 {A {0.69 1.19} X {2.53 1.19}}}
    buf_4 {2.76 {A {0.235 1.19} X {1.615 1.19}}}
    inv_2 {1.38 {A {0.23 1.19} Y {0.69 1.19}}}
}

set channel_stubs {}

# Record a stub into the routing channel
# A top stub comes down from a pin above the channel, a bottom stub comes up from below it.
proc add_stub {net x y side} {
    lappend ::channel_stubs [list $net $x $y $side]
}

# Place a row of kit cells from x, y and record their pins
# Each entry is a cell name and its pin nets. A pin on vdd is tied to the row's power rail.
proc place_row {x y cells} {
    foreach {name nets} $cells {
        lassign [dict get $::stdcell_views $name] width pins
        box {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
        getcell sky130_fd_sc_hd__$name
        foreach {pin net} $nets {
            lassign [dict get $pins $pin] pin_x pin_y jog_x
            set pin_x [expr {$x + $pin_x}]
            set pin_y [expr {$y + $pin_y}]
            if {$net eq "vdd"} {
                paint_at viali $pin_x $pin_y 0.085 0.085
                paint_rect metal1 [expr {$pin_x - 0.115}] [expr {$pin_y - 0.145}] \
                    [expr {$pin_x + 0.115}] [expr {$y + 2.6}]
            } elseif {$jog_x ne ""} {
                set jog_x [expr {$x + $jog_x}]
                paint_at viali $pin_x $pin_y 0.085 0.085
                paint_rect metal1 [expr {$pin_x - 0.145}] [expr {$pin_y - 0.115}] \
                    [expr {$jog_x + 0.16}] [expr {$pin_y + 0.115}]
                met1_to_met2 $jog_x $pin_y
                add_stub $net $jog_x $pin_y top
            } else {
                li_to_met2 $pin_x $pin_y [expr {$pin_y - $y < 0.6 ? "wide" : "tall"}]
                add_stub $net $pin_x $pin_y top
            }
        }
        set x [expr {$x + $width}]
    }
    return $x
}

# Route every recorded stub through a channel whose top track is at top_y
# Tracks are met1 across and stubs met2 up and down. A top stub and a bottom stub whose pads are closer
# than met2 spacing (0.4 um apart) must not overlap in y, so the top one's net takes the higher track.
# Ports run out to left_x.
proc route_channel {top_y left_x ports} {
    set pitch 0.46
    set nets [dict create]
    foreach stub $::channel_stubs {
        dict lappend nets [lindex $stub 0] $stub
    }

    # Find the span of each net
    set spans {}
    dict for {net stubs} $nets {
        set xs [lmap stub $stubs {lindex $stub 1}]
        if {$net in $ports} {
            lappend xs $left_x
        }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set spans [lsort -real -index 1 $spans]

    # Order nets whose stubs pass each other
    set above [dict create]
    foreach first $::channel_stubs {
        foreach second $::channel_stubs {
            lassign $first net_a x_a y_a side_a
            lassign $second net_b x_b y_b side_b
            if {$net_a eq $net_b || abs($x_a - $x_b) >= 0.4} continue
            if {$side_a eq $side_b} {
                error "stubs of $net_a and $net_b at x $x_a and $x_b collide"
            }
            if {$side_a eq "top"} {
                dict lappend above $net_b $net_a
            }
        }
    }

    # Pack nets onto tracks from the top
    set track_of [dict create]
    set track 0
    while {[dict size $track_of] < [llength $spans]} {
        set track_end -1e9
        set placed 0
        foreach span $spans {
            lassign $span net left right
            if {[dict exists $track_of $net] || $left < $track_end + 0.5} continue
            set ready 1
            if {[dict exists $above $net]} {
                foreach other [dict get $above $net] {
                    if {![dict exists $track_of $other] || [dict get $track_of $other] >= $track} {
                        set ready 0
                    }
                }
            }
            if {!$ready} continue
            dict set track_of $net $track
            set track_end $right
            set placed 1
        }
        if {!$placed} {
            error "the channel's stub order has a cycle"
        }
        incr track
    }
    set track_count $track

    # Draw tracks, stubs and ports
    foreach span $spans {
        lassign $span net left right
        set track_y [expr {$top_y - [dict get $track_of $net] * $pitch}]
        met1_horizontal $track_y $left $right
        foreach stub [dict get $nets $net] {
            lassign $stub - x y
            met1_to_met2 $x $track_y
            met2_vertical $x $y $track_y
        }
        if {$net in $ports} {
            label_port $net metal1 $left_x [expr {$track_y - 0.13}] [expr {$left_x + 0.3}] [expr {$track_y + 0.13}]
        }
    }
    return [expr {$top_y - ($track_count - 1) * $pitch}]
}

# Label a port on metal
proc label_port {net layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $net FreeSans 0.2 0 0 0 c $layer
    port make
    puts [format "replica: port %s on %s at x %.3f, y %.3f to %.3f" $net $layer $x1 $y1 $y2]
}

# Draw a MIM capacitor with its lower left plate corner at x, y
# The top plate comes out on met4 to the left, and its via3 stands clear of the plate by the 1.34 um that
# unrelated met3 must keep. Returns the top plate's met3 landing as x y.
proc draw_mim {x y side} {
    set right [expr {$x + $side}]
    set top [expr {$y + $side}]
    paint_rect metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$right + 0.14}] [expr {$top + 0.14}]
    paint_rect mimcap $x $y $right $top
    paint_rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    paint_rect metal4 $x $y $right $top

    # Take the top plate out to met3
    set landing_x [expr {$x - 1.8}]
    set landing_y [expr {$top - 0.5}]
    paint_rect metal4 [expr {$landing_x - 0.25}] [expr {$landing_y - 0.25}] $x [expr {$landing_y + 0.25}]
    paint_at via3 $landing_x $landing_y 0.16 0.16
    paint_at metal3 $landing_x $landing_y 0.25 0.25
    return [list $landing_x $landing_y]
}

# Draw the precharge, trip and lead devices with their supply lines
# The pfets share one well, tied at its left end, and the nfets a substrate tap at their right end.
# Returns the x of the substrate tap.
proc draw_devices {x supply_y device_y} {
    set pfet_left $x
    foreach {type width length gate drain} {
        pfet 1.0 0.15 pre_b rbl
        pfet 1.0 0.15 pre_b rbl
        pfet 1.0 0.15 pre_b rbl
        pfet 1.0 0.15 pre_b rbl
        pfetlvt 1.5 0.35 rbl trip
        pfet 1.5 0.15 lead_b lead
    } {
        lassign [draw_mos $type $x $device_y $width $length $supply_y] gate_x gate_y drain_x drain_y
        add_stub $gate $gate_x $gate_y bottom
        add_stub $drain $drain_x $drain_y bottom
        set x [expr {$x + 0.92 + $length}]
    }
    set pfet_right [expr {$x - 0.34}]

    # Tie the well to the vdd line
    set tap_x [expr {$pfet_left - 0.6}]
    paint_at nsubdiff $tap_x $supply_y 0.205 0.205
    paint_at nsubdiffcont $tap_x $supply_y 0.085 0.085
    paint_at locali $tap_x $supply_y 0.085 0.165
    paint_at viali $tap_x $supply_y 0.085 0.085
    paint_rect nwell [expr {$tap_x - 0.4}] [expr {$supply_y - 0.4}] [expr {$pfet_right + 0.18}] [expr {$device_y + 1.68}]
    paint_rect metal1 [expr {$tap_x - 0.2}] [expr {$supply_y - 0.15}] $pfet_right [expr {$supply_y + 0.15}]
    met1_to_met2 $tap_x $supply_y
    add_stub vdd $tap_x $supply_y bottom

    # Draw the nfets
    set x [expr {$pfet_right + 0.9}]
    set nfet_left $x
    foreach {length gate drain} {
        0.15 park rbl
        0.15 park rbl
        0.15 park rbl
        0.15 park rbl
        1.0 rbl trip
        1.0 lead_b lead
    } {
        lassign [draw_mos nfet $x $device_y 0.42 $length $supply_y] gate_x gate_y drain_x drain_y
        add_stub $gate $gate_x $gate_y bottom
        add_stub $drain $drain_x $drain_y bottom
        set x [expr {$x + 0.92 + $length}]
    }
    set nfet_right [expr {$x - 0.34}]

    # Tie the substrate to the vss line
    set tap_x [expr {$nfet_right + 0.5}]
    paint_at psubdiff $tap_x $supply_y 0.205 0.205
    paint_at psubdiffcont $tap_x $supply_y 0.085 0.085
    paint_at locali $tap_x $supply_y 0.085 0.165
    paint_at viali $tap_x $supply_y 0.085 0.085
    paint_rect metal1 $nfet_left [expr {$supply_y - 0.15}] [expr {$tap_x + 0.2}] [expr {$supply_y + 0.15}]
    met1_to_met2 $tap_x $supply_y
    add_stub vss $tap_x $supply_y bottom
    return $tap_x
}

# Draw the bitline load below the devices
# Its bottom plate reaches up to the vss line at the substrate tap.
proc draw_load {x y tap_x supply_y} {
    lassign [draw_mim $x $y 20.8] landing_x landing_y
    met2_to_met3 $landing_x $landing_y
    add_stub rbl $landing_x $landing_y bottom
    met2_to_met3 $tap_x $supply_y
    paint_rect metal3 [expr {$tap_x - 0.25}] [expr {$y + 20.4}] [expr {$tap_x + 0.25}] $supply_y
}

# Place the kit cells of the trim gating, read stop, word line lead, SAE buffer and refresh drivers
# Returns the row's right edge.
proc draw_gating_row {y} {
    set taps {}
    set x 0.0
    foreach group {
        {tapvpwrvgnd_1 {}
         buf_4 {A wre X refresh_wwl}
         inv_2 {A refresh_wwl Y refresh_lcl}
         and2_2 {A rder_open B vdd X out0}
         and2_1 {A rder_open B en1 X out1}
         and2_1 {A rder_open B en2 X out2}}
        {tapvpwrvgnd_1 {}
         and2_1 {A rder_open B en3 X out3}
         and2_1 {A rder_open B en4 X out4}
         and2_1 {A rder_open B en5 X out5}
         and2_2 {A rder_open B en6 X out6}}
        {tapvpwrvgnd_1 {}
         and2_2 {A rder_open B en7 X out7}
         nand3_1 {A trim0 B trim1 C trim2 Y en1}
         nand2_1 {A trim1 B trim2 Y en2}
         o21ai_1 {A1 trim0 A2 trim1 B1 trim2 Y en3}
         inv_1 {A trim2 Y en4}}
        {tapvpwrvgnd_1 {}
         a21oi_1 {A1 trim0 A2 trim1 B1 trim2 Y en5}
         nor2_1 {A trim1 B trim2 Y en6}
         nor3_1 {A trim0 B trim1 C trim2 Y en7}
         nor2b_2 {A sae B_N rder Y rder_open}}
        {tapvpwrvgnd_1 {}
         nand2_1 {A rder_open B vdd Y lead_b}
         clkbuf_4 {A lead X rde}
         buf_4 {A trip X sae}
         tapvpwrvgnd_1 {}}
    } {
        lappend taps [expr {$x + 0.23}]
        set x [place_row $x $y $group]
    }

    # Take the supplies down over two taps
    foreach {net tap rail_y} [list vdd [lindex $taps 1] [expr {$y + 2.72}] vss [lindex $taps 2] $y] {
        met1_to_met2 $tap $rail_y
        add_stub $net $tap $rail_y top
    }

    # Label the supply ports on the rails
    paint_rect metal1 0 [expr {$y - 0.24}] $x [expr {$y + 0.24}]
    paint_rect metal1 0 [expr {$y + 2.48}] $x [expr {$y + 2.96}]
    label_port vss metal1 0 [expr {$y - 0.24}] 0.4 [expr {$y + 0.24}]
    label_port vdd metal1 0 [expr {$y + 2.48}] 0.4 [expr {$y + 2.96}]
    return $x
}

# Replica cell geometry, as the core cells draw it
# Word lines run on met2 across the cell, and the bitline and supplies on met1 up it.
set core_word_lines {rwl 0.26 lcl 2.245 wwl 2.77}
set core_bit_lines {vss 1.16 rbl 1.53 vdd 2.60}

# Place a replica or dummy cell, mirrored rows upside down so that neighbours share their contact rows
proc place_core_cell {kind x y mirror} {
    box {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    if {$mirror} {
        getcell ${kind}_cell v
    } else {
        getcell ${kind}_cell
    }
}

# Decoder output to group line
# Entry i is the group whose cells decoder output i drives.
set group_of_output {0 1 2 3 4 5 6 7}

# Replica cells in two columns, listed from the bottom
# Each column has a dummy row at each end.
set column_groups {
    {0 0 0 0 0 0 0 0 4 4 4 4 7 7 7 7 7 7 7 7}
    {1 1 2 2 2 3 3 3 5 5 5 5 5 6 6 6 6 6 6}
}

# Draw one column of replica cells with its bus on the left
# The bus carries the column's group lines and both refresh lines on met3, and each cell's word lines
# reach it on met2. Every bus line, the bitline and the supplies leave the top as channel stubs.
# Returns the column's right edge and top.
proc draw_cell_column {x y groups} {
    set width $::cell_width
    set height $::cell_height
    set lines [lsort -unique -integer $groups]
    set bus {}
    foreach group $lines {
        set output [lsearch -exact $::group_of_output $group]
        lappend bus g$group out$output
    }
    lappend bus wwl refresh_wwl lcl refresh_lcl

    # Space the bus lines, group lines twice as far apart as the rest
    # At met3 spacing, neighbouring group lines coupled 7 to 8 fF each way, so a line's delay hung on
    # whether its neighbours rose with it, and replica_steps on the extracted replica gave a first code
    # step of 1.41 at ff. vss shields in the gap loaded every line and closed the steps to 1.16 at ff.
    set bus_x [dict create]
    set line_x [expr {$x + 0.4}]
    set previous ""
    foreach {name net} $bus {
        if {[string match g* $previous] && [string match g* $name]} {
            set line_x [expr {$line_x + 1.3}]
        } elseif {$previous ne ""} {
            set line_x [expr {$line_x + 0.7}]
        }
        dict set bus_x $name $line_x
        set previous $name
    }
    set cell_x [expr {$line_x + 0.6}]

    # Place cells and dummies, every other row mirrored
    set rows [concat dummy $groups dummy]
    set row_y $y
    set index 0
    foreach row $rows {
        set mirror [expr {$index % 2}]
        place_core_cell [expr {$row eq "dummy" ? "dummy" : "replica"}] $cell_x $row_y $mirror
        if {$row ne "dummy"} {
            foreach {name line} [list g$row rwl wwl wwl lcl lcl] {
                set line_y [dict get $::core_word_lines $line]
                if {$mirror} {
                    set line_y [expr {$height - $line_y}]
                }
                set line_y [expr {$row_y + $line_y}]
                set via_x [dict get $bus_x $name]
                paint_rect metal2 [expr {$via_x - 0.185}] [expr {$line_y - 0.13}] $cell_x [expr {$line_y + 0.13}]
                paint_at metal2 $via_x $line_y 0.185 0.14
                paint_at via2 $via_x $line_y 0.14 0.14
                paint_at metal3 $via_x $line_y 0.165 0.165
            }
        }
        set row_y [expr {$row_y + $height}]
        incr index
    }
    set top $row_y

    # Take the bus lines up to the channel
    foreach {name net} $bus {
        set via_x [dict get $bus_x $name]
        paint_rect metal3 [expr {$via_x - 0.165}] $y [expr {$via_x + 0.165}] [expr {$top + 0.5}]
        met2_to_met3 $via_x [expr {$top + 0.5}]
        add_stub $net $via_x [expr {$top + 0.5}] bottom
    }

    # Take the bitline and supplies up to the channel
    # vss steps left over the word line contacts and the bitline's pad stands higher, because the two
    # lines are too close for pads side by side.
    foreach {line net step rise} {rbl rbl 0 0.9 vss vss -0.56 0.5 vdd vdd 0 0.5} {
        set line_x [expr {$cell_x + [dict get $::core_bit_lines $line]}]
        set pad_x [expr {$line_x + $step}]
        set pad_y [expr {$top + $rise}]
        paint_rect metal1 [expr {$line_x - 0.115}] [expr {$top - 0.2}] [expr {$line_x + 0.115}] [expr {$pad_y + 0.13}]
        met1_horizontal $pad_y $pad_x $line_x
        met1_to_met2 $pad_x $pad_y
        add_stub $net $pad_x $pad_y bottom
    }
    return [list [expr {$cell_x + $width}] $top]
}

# Draw and write the cells and the column
file mkdir build/layout
addpath build/layout
make_cell bitcell draw_bitcell
make_cell replica_cell draw_replica_cell
make_cell dummy_cell draw_dummy_cell

new_cell column
draw_column
save_cell column
puts "core: drew column"
gds write build/layout/column.gds
puts "core: wrote build/layout/column.gds"

# Draw and write the replica
addpath $replica_stdcells
new_cell replica

# Draw the replica cells
set x 0.0
set cells_top 0.0
foreach groups $column_groups {
    lassign [draw_cell_column $x 0.0 $groups] x top
    set cells_top [expr {max($top, $cells_top)}]
}
set channel_bottom [expr {$cells_top + 1.5}]
set channel_tracks 22

# Draw the analog parts
# The devices stand 2.4 um right of the cells to keep nwell spacing from the cells' wells.
set device_x [expr {$x + 2.4}]
set supply_y [expr {$channel_bottom - 3.2}]
set tap_x [draw_devices $device_x $supply_y [expr {$supply_y + 0.7}]]
draw_load [expr {$device_x + 2.5}] [expr {$supply_y - 22.0}] $tap_x $supply_y

# Place the kit cells and route to them
set row_y [expr {$channel_bottom + ($channel_tracks - 1) * 0.46 + 0.51}]
draw_gating_row $row_y
set lowest [route_channel [expr {$row_y - 0.51}] 0 {rder wre trim0 trim1 trim2 pre_b park sae rde}]
puts "replica: channel bottom track at $lowest, floor plan allows $channel_bottom"
if {$lowest < $channel_bottom - 0.01} {
    error "the channel needs more tracks than the floor plan gives"
}

# Write the layout
select top cell
units microns
gds write build/layout/replica.gds
puts "replica: wrote build/layout/replica.gds, [box values] um"
quit -noprompt
