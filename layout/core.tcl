# newel-sram core layout

# Take box values in internal units (5 nm); under the kit's lambda snap they read as 10 nm
units internal
snap internal

# Inverter 2 pull-up (M4) channel length, um
set m4_length 0.25

# Bitcell pitch, um; cells stack mirrored, sharing the rbl row at y = 0 and the wbl and nwell tap row at the top
set cell_width 4.29
set cell_height 2.545
set kit sky130_fd_sc_hd

# Word line heights in the cell
set word_line_y {rwl 0.26 lcl 1.765 wwl 2.29}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 200)}}]
    paint $layer
}

# Paint several boxes of one layer, each given as x1 y1 x2 y2
proc rects {layer boxes} {
    foreach {x1 y1 x2 y2} $boxes {
        rect $layer $x1 $y1 $x2 $y2
    }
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

# Run the word lines on metal 2 across the whole cell
proc word_lines {} {
    global cell_width word_line_y
    dict for {name y} $word_line_y {
        cut via1 0.235 $y 0.26
        rect m2 0 [expr {$y - 0.13}] $cell_width [expr {$y + 0.13}]
        pin $name m2 [expr {$cell_width - 0.3}] [expr {$y - 0.13}] $cell_width [expr {$y + 0.13}]
    }
}

# Draw the devices and the wiring that every variant shares
proc cell_devices {} {
    global m4_length cell_height word_line_y
    set top $cell_height

    # Draw the nfet column, bottom to top: M7 M1, then M2 M5 M6 on M1's vss contacts.
    # M1 is 1.68 wide, so its drain steps down past M7's diffusion to hold two more contacts.
    rects ndiff {0.95 -0.145 1.37 0.365  0.95 0.365 2.63 1.05  1.64 0.265 2.63 0.365  0.95 1.05 1.37 1.915}
    rect ndiff 0.95 1.915 1.79 [expr {$top + 0.145}]

    # Draw the pfet column, M3 then M4, and the nwell tap on the shared top row
    rects pdiff {3.23 0.155 3.65 1.015  3.23 1.015 4.07 2.14}
    rect ntap 3.23 2.41 3.65 [expr {2 * $top - 2.41}]
    rect nwell 3.05 -0.025 4.25 [expr {2 * $top - 2.23}]

    # Tap the substrate
    rect ptap 0.065 1.06 0.475 1.445

    # Draw the rwl gate (M7)
    rects poly {0.07 0.14 1.50 0.29  0.07 0.125 0.40 0.395}

    # Draw the X gate (M1 and the long M3)
    rects poly {0.51 0.615 2.74 0.765  0.51 0.605 0.84 0.875  2.74 0.44 3.78 0.94}

    # Draw the Q gate (M2 and M4), clear of the long M3 gate
    set half [expr {$m4_length / 2.0}]
    rects poly {0.82 1.125 2.53 1.275  2.30 1.125 2.53 1.30  2.53 1.15 3.07 1.30  2.74 1.15 3.07 1.77}
    rect poly 2.94 [expr {1.68 - $half}] 4.20 [expr {1.68 + $half}]

    # Draw the lcl gate (M5, low threshold) and the wwl gate (M6)
    rects poly {0.07 1.69 1.50 1.84  0.07 1.63 0.40 1.90}
    rect nfetlvt 0.95 1.69 1.37 1.84
    rects poly {0.07 2.255 1.92 2.405  0.07 2.155 0.40 2.425}

    # Cut the diffusion and poly contacts
    foreach y [list 0 0.43 0.905 1.515 1.98 $top] { cut ndc 1.16 $y }
    foreach x {1.84 2.18} { cut ndc $x 0.43 }
    foreach x {1.50 1.84 2.18} { cut ndc $x 0.905 }
    foreach y {0.30 1.08 1.995} { cut pdc 3.44 $y }
    cut psc 0.27 1.25
    cut nsc 3.44 $top
    cut pc 0.675 0.74
    cut pc 2.905 1.635

    # Join Q's drains
    rects li {0.995 0.345 3.525 0.515  3.355 0.135 3.525 0.515}

    # Join QB around the Q gate contact
    rects li {0.995 1.43 2.50 1.60  2.33 1.43 2.50 2.08  2.33 1.91 3.605 2.08}

    # Take X from M5 and M6 down the left side to the M1/M3 gate
    rects li {0.59 1.895 1.325 2.065  0.59 0.575 0.76 2.065}

    # Pad the sources, taps and shared bitline rows
    rects li {1.075 0.74 1.245 1.07  1.075 0.82 2.345 0.99  3.355 0.915 3.525 1.245}
    rects li {0.185 1.085 0.355 1.415  0.995 -0.085 1.695 0.085}
    rect li 3.355 [expr {$top - 0.165}] 3.525 [expr {$top + 0.165}]
    rect li 0.995 [expr {$top - 0.085}] 1.325 [expr {$top + 0.085}]
    foreach y [dict values $word_line_y] { word_line_contact $y }

    # Run vss, rbl and the cell supply on metal 1
    foreach x {1.045 1.415 3.325} {
        rect m1 $x -0.145 [expr {$x + 0.23}] [expr {$top + 0.145}]
    }
    cut mcon 1.16 0.905
    cut mcon 1.53 0
    cut mcon 3.44 $top
    cut mcon 0.27 1.25
    rect m1 0.125 1.135 1.275 1.365
}

# Strap the Q gate contact down to an li row at bottom
proc q_gate_strap {bottom} {
    rects li [list 2.82 $bottom 2.99 1.72  2.74 1.55 3.07 1.72]
}

# Data cell: ports wbl rbl wwl rwl lcl vdda vss, pitch 4.29 x 2.545 um
proc draw_bitcell {} {
    global cell_height
    cell_devices
    q_gate_strap 0.345

    # Tie the supply
    cut mcon 3.44 1.08

    # Add the write bitline
    rect li 0.995 [expr {$cell_height - 0.085}] 2.065 [expr {$cell_height + 0.085}]
    cut mcon 1.90 $cell_height
    rect m1 1.785 -0.145 2.015 [expr {$cell_height + 0.145}]

    word_lines
    pin wbl m1 1.785 1.2 2.015 1.5
    pin rbl m1 1.415 1.2 1.645 1.5
    pin vss m1 1.045 1.6 1.275 1.9
    pin vdda m1 3.325 1.2 3.555 1.5
}

# Replica cell: ports rbl rwl wwl lcl vdd vss, with QB on vdd, the Q gate on vss and M6's drain on vss.
# M2 shares M1's vss contact, so its gate is held low; with Q on it, the refresh would short QB to vss.
proc draw_replica_cell {} {
    global cell_height
    cell_devices

    # Tie QB to vdd and the Q gate to vss
    rect li 3.355 0.915 3.525 2.08
    cut mcon 3.44 1.08
    rect li 2.175 0.82 2.99 0.99
    q_gate_strap 0.82

    # Tie the write bitline contact to vss
    cut mcon 1.16 $cell_height

    word_lines
    pin rbl m1 1.415 1.2 1.645 1.5
    pin vss m1 1.045 1.6 1.275 1.9
    pin vdd m1 3.325 1.2 3.555 1.5
}

# Dummy cell: ports rbl vdd vss. Every terminal but M7's drain is on vss, so it loads rbl as an unselected
# cell does. Its nwell tap stays on vdd, because the well runs on into the neighbouring replica cell.
proc draw_dummy_cell {} {
    global cell_height word_line_y
    cell_devices
    q_gate_strap 0.345

    # Tie Q, QB, X and the inverter supply to vss
    rects li {1.075 0.345 1.245 1.60  3.355 0.915 3.525 2.08  0.185 1.165 0.76 1.335}
    cut mcon 1.16 $cell_height

    # Strap the word line gates to vss
    rect m1 0.075 0.13 0.395 [expr {[dict get $word_line_y wwl] + 0.13}]

    pin rbl m1 1.415 1.2 1.645 1.5
    pin vss m1 1.045 1.6 1.275 1.9
    pin vdd m1 3.325 1.2 3.555 1.5
}

# Draw one transistor with a vertical gate; returns the x of its source and drain contacts and their rows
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

# Drop a via from metal 2 to metal 1, its pads long across and along a track.
# A tall metal 1 pad keeps clear of a kit cell's pin beside it.
proc via {x y {shape wide}} {
    cut via1 $x $y 0.26
    if {$shape eq "wide"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Drop a via from metal 3 to metal 2
proc via2 {x y} {
    cut via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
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

# Place a cell in a row of a stack that starts at base, every other row mirrored onto the shared rows.
# Returns the heights of the cell's word lines.
proc stack_cell {cell x base row} {
    global cell_height word_line_y
    set mirrored [expr {$row % 2}]
    set origin [expr {$base + ($row + $mirrored) * $cell_height}]
    place $cell $x $origin [expr {$mirrored ? "v" : ""}]
    return [dict map {name offset} $word_line_y {expr {$mirrored ? $origin - $offset : $origin + $offset}}]
}

# Column: three rows of periphery (write driver, output flop, precharge and sense) below 16 bitcells
proc draw_column {} {
    global cell_width cell_height kit

    # Start the cells 1.3 um above the sense row's nwell (vdd), apart from their own (vdda)
    set base 10.1

    # Place the write driver row (data flop, then the nor2 that drives wbl), the output row flipped onto
    # the shared vdd rail, and the taps of the precharge and sense row
    foreach {cell x y orientation} {
        tapvpwrvgnd_1 0 0 {}  dfxbp_1 0.46 0 {}  nor2_2 9.20 0 {}  tapvpwrvgnd_1 11.50 0 {}
        tapvpwrvgnd_1 0 5.44 v  dfxtp_1 0.46 5.44 v  buf_2 7.82 5.44 v  tapvpwrvgnd_1 9.66 5.44 v
        tapvpwrvgnd_1 0 5.44 {}  tapvpwrvgnd_1 11.50 5.44 {}
    } {
        place ${kit}__$cell $x $y $orientation
    }

    # Lay the precharge and sense row on the kit's rail pitch
    rects m1 {0 5.20 11.96 5.68  0 7.92 11.96 8.40}
    rect nwell 0 6.745 11.96 8.76

    # Draw the sense inverter, a low-threshold pfet and a long nfet on one gate (rbl).
    # This row's nfets sit low so that their n implant merges with the output row's.
    set sense_n [mos nfet 1.0 5.755 0.42 1.0]
    set sense_p [mos pfetlvt 1.325 7.0 1.5 0.35]
    rects poly {1.61 6.305 1.96 6.87  1.62 6.505 1.95 6.775}
    cut pc 1.785 6.64
    rect li 1.62 6.555 1.95 6.725
    cut mcon 1.785 6.64
    rect m1 1.67 6.495 1.90 7.25

    # Draw the precharge pfet (pre_b) and the park nfet (park), gates contacted on the source side
    set precharge [mos pfet 3.0 7.1 1.0 0.15]
    rects poly {3.035 6.505 3.435 6.775  3.285 6.505 3.435 7.0}
    gate_contact 3.20 6.64
    set park [mos nfet 9.835 5.755 0.42 0.15]
    rects poly {10.12 6.505 10.52 6.775  10.12 6.305 10.27 6.775}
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
    rects li {2.34 5.80 2.51 7.10  2.015 6.93 2.51 7.10}
    cut mcon 2.425 6.10
    rect m1 2.295 5.93 2.555 6.27
    via 2.425 6.10
    track 2.425 4.36 6.27

    # Join rbl: sense gate, precharge and park drains, and the cells' read bitline
    rects li {3.49 6.95 3.66 7.27  9.895 5.80 10.065 7.27}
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
    rects m1 {8.825 1.49 9.58 1.72  9.29 1.075 9.58 1.72}
    pin_pad 7.495 4.93 0
    pin_pad 8.05 4.25 0
    rects m1 {7.35 4.815 8.195 5.045  7.905 4.135 8.195 5.045}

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
        dict for {name y} [stack_cell bitcell 0 $base $row] {
            rect m2 $cell_width [expr {$y - 0.13}] $column_width [expr {$y + 0.13}]
            pin $name$row m2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
            box values {*}[lmap v [list [expr {$column_width - 0.3}] [expr {$y - 0.13}] $column_width [expr {$y + 0.13}]] {expr {round($v * 200)}}]
            label $name$row c m2
        }
    }

    # Label the supplies
    pin vss m1 3.0 -0.24 3.4 0.24
    pin vdd m1 3.0 2.48 3.4 2.96
    pin vdda m1 3.325 [expr {$top - 1.0}] 3.555 [expr {$top - 0.5}]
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

# Decoder output to group line
# Entry i is the group whose cells decoder output i drives.
set group_of_output {0 1 2 3 4 5 6 7}

# Replica cells in two columns, listed from the bottom; each column has a dummy row at each end
set column_groups {
    {0 0 0 0 0 0 0 0 4 4 4 4 7 7 7 7 7 7}
    {1 1 2 2 2 3 3 3 5 5 5 5 5 6 6 6 6 6 6}
}

# Kit row, left to right: each cell's pins and their nets
# The group gates of a column stand over its group lines, with each group's enable and refresh pair
# beside them. The read stop, the word line lead's gate and end, and the SAE buffer stand over the trip
# and lead devices, so that lead_b and lead stay short (a fF on either moves the code steps by 5 to 7 ps
# at ff). The fill parts the word line lead's stubs, which switch against each other.
set row_cells {
    tapvpwrvgnd_1 {VGND vss}
    and2_2 {A rder_open B vdd X g0}  and2_1 {A rder_open B en4 X g4}  and2_2 {A rder_open B en7 X g7}
    tapvpwrvgnd_1 {VPWR vdd}  inv_1 {A trim2 Y en4}  nor3_1 {A trim0 B trim1 C trim2 Y en7}
    and2_1 {A rfe_late B vdd X w0}  nand2_1 {A rfe_early B vdd Y l0}  and2_1 {A rfe_late B en4 X w4}  nand2_1 {A rfe_early B en4 Y l4}
    tapvpwrvgnd_1 {VGND vss}  and2_1 {A rfe_late B en7 X w7}  nand2_1 {A rfe_early B en7 Y l7}  tapvpwrvgnd_1 {VPWR vdd}
    and2_1 {A rder_open B en1 X g1}  and2_1 {A rder_open B en2 X g2}  and2_1 {A rder_open B en3 X g3}
    and2_1 {A rder_open B en5 X g5}  and2_2 {A rder_open B en6 X g6}  tapvpwrvgnd_1 {VGND vss}
    nand3_1 {A trim0 B trim1 C trim2 Y en1}  nand2_1 {A trim1 B trim2 Y en2}
    o21ai_1 {A1 trim0 A2 trim1 B1 trim2 Y en3}  and2_1 {A rfe_late B en1 X w1}  nand2_1 {A rfe_early B en1 Y l1}
    and2_1 {A rfe_late B en2 X w2}  nand2_1 {A rfe_early B en2 Y l2}  tapvpwrvgnd_1 {VPWR vdd}
    and2_1 {A rfe_late B en3 X w3}  nand2_1 {A rfe_early B en3 Y l3}  tapvpwrvgnd_1 {VGND vss}
    nor2b_2 {A trip B_N rder Y rder_open}  nand2_1 {A rder_open B vdd Y lead_b}  fill_2 {}
    and2_4 {A lead B rder_open X rde}  buf_4 {A trip X sae}  tapvpwrvgnd_1 {VPWR vdd}
    a21oi_1 {A1 trim0 A2 trim1 B1 trim2 Y en5}  nor2_1 {A trim1 B trim2 Y en6}
    and2_1 {A rfe_late B en5 X w5}  nand2_1 {A rfe_early B en5 Y l5}  tapvpwrvgnd_1 {VGND vss}
    and2_1 {A rfe_late B en6 X w6}  nand2_1 {A rfe_early B en6 Y l6}  tapvpwrvgnd_1 {VPWR vdd}
    dlygate4sd3_1 {A wre X rfe_delayed}  or2_1 {A wre B rfe_delayed X rfe_early}
    and2_1 {A wre B rfe_delayed X rfe_late}  tapvpwrvgnd_1 {VGND vss}
}

# Kit cell widths and the pin spots used, in the cell's own um
# A third value moves the pin's via along metal 1 to a free x, because another pin stands below it.
set kit_cells {
    tapvpwrvgnd_1 {0.46 {VGND {0.23 0} VPWR {0.23 2.72}}}
    fill_2 {0.92 {}}
    inv_1 {1.38 {A {0.445 1.19} Y {0.905 1.19}}}
    nand2_1 {1.38 {A {1.145 1.19} B {0.225 1.19} Y {0.685 0.85}}}
    nor2_1 {1.38 {A {1.15 1.19} B {0.23 1.19} Y {0.235 2.21 0.69}}}
    nand3_1 {1.84 {A {1.615 1.19} B {1.155 1.19} C {0.235 1.19} Y {0.695 0.51}}}
    nor3_1 {1.84 {A {1.615 0.85} B {0.695 1.53} C {0.235 1.19} Y {0.235 2.21 1.155}}}
    o21ai_1 {1.84 {A1 {0.235 1.19} A2 {0.695 1.19} B1 {1.61 1.53} Y {1.155 1.87}}}
    a21oi_1 {1.84 {A1 {1.15 0.85} A2 {1.61 1.19} B1 {0.23 1.19} Y {0.23 1.87 0.69}}}
    and2_1 {2.30 {A {0.69 1.19} B {1.15 1.19} X {2.07 1.19}}}
    and2_2 {2.76 {A {0.69 1.19} B {1.15 1.19} X {2.07 1.19}}}
    and2_4 {3.22 {A {0.28 1.19} B {0.79 1.19} X {3.0 1.19}}}
    buf_4 {2.76 {A {0.235 1.19} X {1.615 1.19}}}
    nor2b_2 {3.22 {A {0.695 1.19} B_N {2.995 1.19} Y {1.615 0.51}}}
    or2_1 {2.30 {A {1.145 1.19} B {0.235 1.19} X {2.025 1.19}}}
    dlygate4sd3_1 {3.68 {A {0.43 1.19} X {3.455 1.19}}}
}

# Channel tracks, counted down from the kit row, for the nets with more than one stub.
# No two nets that move in a read lie on neighbouring tracks where their spans meet.
set tracks {
    rfe_late 0 rfe_early 1 wre 2 rfe_delayed 3 rder_open 4 en4 5 en1 5 g4 6 en7 6 g5 6 l3 6 trip 6 trim2 7
    g7 8 w4 8 en2 8 w0 9 en3 9 vdd 10 l0 11 en5 11 l4 12 w2 12 trim1 13 w7 14 l2 14 l7 15 w3 15 trim0 16 g1 17
    en6 17 vss 18 g0 19 rbl 19 w5 20 g2 21 w6 21 l6 22 g3 23 pre_b 23 park 23 w1 24 lead_b 24 g6 25 l1 26
    lead 26 l5 27
}

set stubs {}

# Record where a net leaves for its channel track on metal 2
proc stub {net x y} {
    lappend ::stubs [list $net $x $y]
}

# Draw a replica column with its group lines on metal 3 at its left and its refresh lines at its right.
# Group lines stand 1.3 um apart, because at metal 3 spacing neighbours coupled 7 to 8 fF each way and
# a line's delay hung on whether they rose with it (first code step 1.41 at ff on the extracted replica).
proc replica_column {x groups} {
    global cell_width cell_height
    set lines [dict create]
    set line_x [expr {$x + 0.4}]
    foreach output [lsort -unique -integer $groups] {
        dict set lines g$output $line_x
        set line_x [expr {$line_x + 1.3}]
    }
    set cell_x [expr {$line_x - 0.7}]

    # Start the refresh lines over the cells' pfets, which hold no metal 3, so that their stubs stay where the channel expects them
    set line_x [expr {$cell_x + $cell_width - 0.24}]
    foreach group [lsort -unique -integer $groups] {
        dict set lines w$group $line_x
        dict set lines l$group [expr {$line_x + 0.7}]
        set line_x [expr {$line_x + 1.4}]
    }

    # Stack the cells, every other row mirrored, and run each word line on metal 2 to its line
    set rows [concat dummy $groups dummy]
    set lowest [dict create]
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set group [lindex $rows $row]
        set cell [expr {$group eq "dummy" ? "dummy_cell" : "replica_cell"}]
        set heights [stack_cell $cell $cell_x 0 $row]
        if {$group eq "dummy"} continue
        foreach {word_line line} [list rwl g[lsearch $::group_of_output $group] wwl w$group lcl l$group] {
            set line_y [dict get $heights $word_line]
            set line_x [dict get $lines $line]
            via2 $line_x $line_y
            rect m2 [expr {min($line_x, $cell_x)}] [expr {$line_y - 0.13}] [expr {max($line_x, $cell_x + $cell_width)}] [expr {$line_y + 0.13}]
            if {![dict exists $lowest $line]} {
                dict set lowest $line $line_y
            }
        }
    }

    # Take the lines up to the channel
    set top [expr {[llength $rows] * $cell_height}]
    dict for {line line_x} $lines {
        rect m3 [expr {$line_x - 0.165}] [expr {[dict get $lowest $line] - 0.165}] [expr {$line_x + 0.165}] [expr {$top + 0.665}]
        via2 $line_x [expr {$top + 0.5}]
        stub $line $line_x [expr {$top + 0.5}]
    }

    # Take the bitline and supplies up; vss steps left over the word line contacts, vdd steps left to its
    # stub and rbl's pad stands higher
    foreach {net offset step rise} {rbl 1.53 0 0.9 vss 1.16 -0.56 0.5 vdd 3.44 -0.84 0.5} {
        set line_x [expr {$cell_x + $offset}]
        set y [expr {$top + $rise}]
        rect m1 [expr {$line_x - 0.115}] [expr {$top - 0.2}] [expr {$line_x + 0.115}] [expr {$y + 0.13}]
        rect m1 [expr {$line_x + $step}] [expr {$y - 0.13}] $line_x [expr {$y + 0.13}]
        via [expr {$line_x + $step}] $y
        stub $net [expr {$line_x + $step}] $y
    }
}

# Draw a device with its gate contacted above the diffusion and led over the source to a metal 2 pad,
# so that the gate and drain pads stand apart, and its source strapped down to the supply line
proc device {type x y width length supply_y gate drain} {
    lassign [mos $type $x $y $width $length] source drain_x rows
    set pad_y [expr {$y + $width + 0.32}]
    set gate_x [expr {$x + 0.285 + $length / 2.0}]
    set half [expr {max(0.165, $length / 2.0)}]
    rect poly [expr {$gate_x - $half}] [expr {$pad_y - 0.19}] [expr {$gate_x + $half}] [expr {$pad_y + 0.135}]
    cut pc $gate_x $pad_y
    rect li [expr {$source - 0.085}] [expr {$pad_y - 0.085}] [expr {$gate_x + 0.165}] [expr {$pad_y + 0.085}]
    pin_pad $source $pad_y
    pin_pad $drain_x [expr {$y + $width / 2.0}]
    rect li [expr {$source - 0.085}] [expr {$supply_y - 0.085}] [expr {$source + 0.085}] [lindex $rows 0]
    cut mcon $source $supply_y
    stub $gate $source $pad_y
    stub $drain $drain_x [expr {$y + $width / 2.0}]
}

# Draw the precharge, park, trip and lead devices in a row, pfets in one well tapped at its left end
# and nfets tapped at their right end. Returns the x of the substrate tap.
proc replica_devices {x supply_y} {
    set y [expr {$supply_y + 0.7}]
    foreach {net tap_type contact devices} {
        vdd ntap nsc {pfet 1.0 0.15 pre_b rbl pfet 1.0 0.15 pre_b rbl pfet 1.0 0.15 pre_b rbl
            pfet 1.0 0.15 pre_b rbl pfetlvt 1.5 0.35 rbl trip pfet 1.5 0.15 lead_b lead}
        vss ptap psc {nfet 0.42 1.0 lead_b lead nfet 0.42 1.0 rbl trip nfet 0.42 0.15 park rbl
            nfet 0.42 0.15 park rbl nfet 0.42 0.15 park rbl nfet 0.42 0.15 park rbl}
    } {
        set left $x
        foreach {type width length gate drain} $devices {
            device $type $x $y $width $length $supply_y $gate $drain
            set x [expr {$x + 0.92 + $length}]
        }
        set right [expr {$x - 0.34}]
        set tap [expr {$net eq "vdd" ? $left - 0.6 : $right + 0.5}]
        if {$net eq "vdd"} {
            rect nwell [expr {$tap - 0.4}] [expr {$supply_y - 0.4}] [expr {$right + 0.18}] [expr {$y + 1.68}]
        }

        # Tap the well or substrate on the supply line
        rect $tap_type [expr {$tap - 0.205}] [expr {$supply_y - 0.205}] [expr {$tap + 0.205}] [expr {$supply_y + 0.205}]
        cut $contact $tap $supply_y
        rect li [expr {$tap - 0.085}] [expr {$supply_y - 0.165}] [expr {$tap + 0.085}] [expr {$supply_y + 0.165}]
        cut mcon $tap $supply_y
        rect m1 [expr {min($tap, $left) - 0.2}] [expr {$supply_y - 0.15}] [expr {max($tap, $right) + 0.2}] [expr {$supply_y + 0.15}]
        via $tap $supply_y
        stub $net $tap $supply_y
        set x [expr {$right + 0.9}]
    }
    return $tap
}

# Draw the bitline load, one MIM plate below the devices, its bottom plate tied to the substrate tap's vss.
# The top plate comes out on metal 4 to a via that stands clear of the plate by the 1.34 um that unrelated
# metal 3 must keep.
proc replica_load {x y tap supply_y} {
    set right [expr {$x + 20.8}]
    set top [expr {$y + 20.8}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$right + 0.14}] [expr {$top + 0.14}]
    rect mimcap $x $y $right $top
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    rect m4 $x $y $right $top

    set landing_x [expr {$x - 1.8}]
    set landing_y [expr {$top - 0.5}]
    rect m4 [expr {$landing_x - 0.25}] [expr {$landing_y - 0.25}] $x [expr {$landing_y + 0.25}]
    cut via3 $landing_x $landing_y 0.32
    rect m3 [expr {$landing_x - 0.25}] [expr {$landing_y - 0.25}] [expr {$landing_x + 0.25}] [expr {$landing_y + 0.25}]
    via2 $landing_x $landing_y
    stub rbl $landing_x $landing_y

    via2 $tap $supply_y
    rect m3 [expr {$tap - 0.25}] [expr {$y + 20.4}] [expr {$tap + 0.25}] $supply_y
}

# Place the kit row from x, y and pad the pins; a pin on vdd is tied to the power rail above it
proc kit_row {x y cells} {
    foreach {name nets} $cells {
        lassign [dict get $::kit_cells $name] width pins
        place ${::kit}__$name $x $y
        foreach {pin net} $nets {
            lassign [dict get $pins $pin] pin_x pin_y jog
            set pin_x [expr {$x + $pin_x}]
            set pin_y [expr {$y + $pin_y}]
            if {$pin in {VGND VPWR}} {
                via $pin_x $pin_y
            } elseif {$net eq "vdd"} {
                cut mcon $pin_x $pin_y
                rect m1 [expr {$pin_x - 0.115}] [expr {$pin_y - 0.145}] [expr {$pin_x + 0.115}] [expr {$y + 2.6}]
                continue
            } elseif {$jog ne ""} {
                cut mcon $pin_x $pin_y
                set jog [expr {$x + $jog}]
                rect m1 [expr {min($pin_x, $jog) - 0.145}] [expr {$pin_y - 0.13}] [expr {max($pin_x, $jog) + 0.145}] [expr {$pin_y + 0.13}]
                set pin_x $jog
                via $pin_x $pin_y
            } else {
                cut mcon $pin_x $pin_y
                via $pin_x $pin_y [expr {$pin_y - $y < 0.6 ? "wide" : "tall"}]
            }
            stub $net $pin_x $pin_y
        }
        set x [expr {$x + $width}]
    }
    return $x
}

# Join each net's stubs on metal 2 to its metal 1 track in the channel below the kit row.
# A port is labelled at its leftmost stub.
proc channel {top ports} {
    set nets [dict create]
    foreach stub [lsort -real -index 1 $::stubs] {
        dict lappend nets [lindex $stub 0] [lrange $stub 1 2]
    }
    dict for {net points} $nets {
        if {[llength $points] > 1} {
            set y [expr {$top - 0.46 * [dict get $::tracks $net]}]
            set xs [lmap point $points {lindex $point 0}]
            rect m1 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
            foreach point $points {
                lassign $point x stub_y
                via $x $y
                track $x [expr {min($y, $stub_y)}] [expr {max($y, $stub_y)}]
            }
        }
        if {$net in $ports} {
            lassign [lindex $points 0] x y
            pin $net m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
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

# Draw the replica: cell columns, devices over their load under the read stop, the kit row over the channel
new_cell replica
foreach groups $column_groups x {0 20} {
    replica_column $x $groups
}
set channel_bottom [expr {([tcl::mathfunc::max {*}[lmap groups $column_groups {llength $groups}]] + 2) * $cell_height + 1.5}]
set supply_y [expr {$channel_bottom - 3.2}]
set stop_x 0
foreach {name nets} $row_cells {
    if {$name eq "nor2b_2"} break
    set stop_x [expr {$stop_x + [lindex [dict get $kit_cells $name] 0]}]
}
set tap [replica_devices [expr {$stop_x - 2.0}] $supply_y]
replica_load [expr {$stop_x + 0.5}] [expr {$supply_y - 22.0}] $tap $supply_y
set channel_top [expr {$channel_bottom + 0.46 * [tcl::mathfunc::max {*}[dict values $tracks]]}]
set row_y [expr {$channel_top + 0.51}]
set right [kit_row 0 $row_y $row_cells]
channel $channel_top {rder wre trim0 trim1 trim2 pre_b park sae rde}

# Label the supplies on the kit row's rails
foreach {net y} [list vss $row_y vdd [expr {$row_y + 2.72}]] {
    rect m1 0 [expr {$y - 0.24}] 0.4 [expr {$y + 0.24}]
    pin $net m1 0 [expr {$y - 0.24}] 0.4 [expr {$y + 0.24}]
}
save_cell replica
gds write build/layout/replica.gds
puts "core: wrote build/layout/replica.gds, [format %.2f $right] um wide"
quit -noprompt
