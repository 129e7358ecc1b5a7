# run from the project root; writes build/layout/alsrep_array.gds

set width 5.21
set height 1.41
set tap_height 1.6
set precharge_height 3.0
set rows 16
set columns 16
set switched 8

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a shape and its mirror about the cell's vertical centre line
proc pair {layer x0 y0 x1 y1} {
    global width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
}

proc place {cell x y {orientation ""}} {
    box 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
}

proc via_stack {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# bitcell: y = 0 is the vss and vdd edge, y = height the bitline edge, both shared with
# the mirrored neighbour. wordline: "active" contacts the m1 track, "tied" goes to the
# middle vss line. track: full, cut (0.14 um short on the left) or none. A tied cell
# has q strapped to vss as well, so that it holds 0 from power-up and never starts metastable.
proc bitcell {name wordline track} {
    global width height
    set w $width
    set h $height
    set middle [expr {$w / 2.0}]
    load $name

    # wells and diffusion
    rect nwell 1.415 0 [expr {$w - 1.415}] $h
    pair ndiff 0.235 -0.125 1.075 0.54
    pair ndiff 0.655 0.54 1.075 [expr {$h + 0.125}]
    pair pdiff 1.595 -0.125 2.015 0.705

    # gates: pull-down 0.84/0.15, pull-up 0.42/0.3, access 0.42/0.15
    pair poly 0.105 0.14 1.15 0.29
    pair poly 1.15 0.14 2.5 0.44
    pair poly 2.17 0.14 2.5 0.475
    rect poly 0.525 0.78 [expr {$w - 0.525}] 0.93
    rect poly [expr {$middle - 0.165}] 0.885 [expr {$middle + 0.165}] 1.155

    # contacts
    pair ndc 0.295 -0.085 0.465 0.085
    pair ndc 0.78 0.345 0.95 0.515
    pair ndc 0.78 [expr {$h - 0.085}] 0.95 [expr {$h + 0.085}]
    pair pdc 1.72 -0.085 1.89 0.085
    pair pdc 1.72 0.495 1.89 0.665
    pair pc 2.25 0.255 2.42 0.425
    rect pc [expr {$middle - 0.085}] 0.935 [expr {$middle + 0.085}] 1.105

    # local interconnect
    pair li 0.205 -0.085 0.545 0.085
    pair li 0.78 [expr {$h - 0.17}] 0.95 [expr {$h + 0.17}]
    rect li 1.64 -0.085 [expr {$w - 1.64}] 0.085
    rect li 2.165 0.255 2.505 0.425
    rect li [expr {$middle - 0.17}] 0.935 [expr {$middle + 0.17}] 1.105

    # q on the left: both drains and the right gate
    rect li 0.70 0.345 1.03 0.765
    rect li 0.70 0.595 [expr {$w - 2.165}] 0.765
    rect li 1.64 0.495 1.97 0.765
    rect li [expr {$w - 2.505}] 0.255 [expr {$w - 2.165}] 0.765

    # qb on the right, jumping over q in m1 to the left gate
    rect li [expr {$w - 1.03}] 0.345 [expr {$w - 0.70}] 0.765
    rect li [expr {$w - 1.97}] 0.595 [expr {$w - 0.70}] 0.765
    rect li [expr {$w - 1.97}] 0.495 [expr {$w - 1.64}] 0.765
    rect mcon 2.25 0.255 2.42 0.425
    rect mcon [expr {$w - 1.89}] 0.495 [expr {$w - 1.72}] 0.665
    rect m1 2.19 0.225 [expr {$w - 1.66}] 0.695

    # supplies and bitlines
    pair mcon 0.295 -0.085 0.465 0.085
    pair m1 -0.16 -0.13 0.525 0.13
    via_stack 0 0
    via_stack $w 0
    rect mcon 1.72 -0.085 1.89 0.085
    via_stack 1.805 0
    pair mcon 0.78 [expr {$h - 0.085}] 0.95 [expr {$h + 0.085}]
    via_stack 0.865 $h
    via_stack [expr {$w - 0.865}] $h

    # vertical m2: vss at both sides and the middle, bl, vdd, blb
    pair m2 -0.13 0 0.13 $h
    pair m2 0.735 0 0.995 $h
    rect m2 1.675 0 1.935 $h
    rect m2 [expr {$middle - 0.13}] 0 [expr {$middle + 0.13}] $h

    # wordline
    if {$wordline eq "active"} {
        rect mcon [expr {$middle - 0.085}] 0.935 [expr {$middle + 0.085}] 1.105
    } else {
        rect li [expr {$middle - 0.085}] 0.935 [expr {$middle + 0.085}] [expr {$h + 0.085}]
        rect mcon [expr {$middle - 0.085}] [expr {$h - 0.085}] [expr {$middle + 0.085}] [expr {$h + 0.085}]
        via_stack $middle $h
        rect li 0.205 -0.085 0.95 0.085
        rect li 0.78 -0.085 0.95 0.345
    }
    if {$track eq "full"} {
        rect m1 0 0.905 $w 1.135
    } elseif {$track eq "cut"} {
        rect m1 0.14 0.905 $w 1.135
    }
}

bitcell alsrep_bitcell active full
bitcell alsrep_bitcell_cut active cut
bitcell alsrep_bitcell_tied tied full
bitcell alsrep_bitcell_end tied none

# tap row: vss rail on the p taps, vdd rail on the n tap in the column's well
load alsrep_tap
set w $width
set middle [expr {$w / 2.0}]
rect nwell 1.415 0 [expr {$w - 1.415}] $tap_height
pair psd 0.2 0.45 1.0 1.15
pair psc 0.32 0.49 0.88 0.66
pair mcon 0.32 0.49 0.88 0.66
pair li 0.24 0.49 0.96 0.66
rect nsd 1.6 0.45 [expr {$w - 1.6}] 1.15
rect nsc 1.72 0.915 [expr {$w - 1.72}] 1.085
rect mcon 1.72 0.915 [expr {$w - 1.72}] 1.085
rect li 1.64 0.915 [expr {$w - 1.64}] 1.085
rect m1 -0.16 0.4 [expr {$w + 0.16}] 0.7
rect m1 -0.16 0.85 [expr {$w + 0.16}] 1.15
via_stack 0 0.55
via_stack $w 0.55
via_stack $middle 0.55
via_stack 1.805 1.0
pair m2 -0.13 0 0.13 $tap_height
pair m2 0.735 0 0.995 $tap_height
rect m2 1.675 0 1.935 $tap_height
rect m2 [expr {$middle - 0.13}] 0 [expr {$middle + 0.13}] $tap_height

# precharge: pull-ups 1.0/0.15 on one strip, equaliser 0.84/0.15 on a second
load alsrep_precharge_tile
set top $precharge_height
rect nwell 0 0 $w $top
rect pdiff 0.72 0.2 1.49 1.04
rect pdiff 0.72 1.44 [expr {$w - 0.72}] 2.44
rect poly 1.03 0.07 1.18 2.57
rect poly [expr {$w - 1.18}] 1.31 [expr {$w - 1.03}] 2.57
rect poly 1.03 2.57 [expr {$w - 1.03}] 2.92
rect pdc 0.78 0.3 0.95 0.94
rect pdc 1.26 0.3 1.43 0.94
pair pdc 0.78 1.54 0.95 2.34
rect pdc [expr {$middle - 0.085}] 1.54 [expr {$middle + 0.085}] 2.34
rect pc 1.45 2.68 1.62 2.85

rect li 0.78 0.22 0.95 2.42
pair li 0.78 1.46 0.95 2.42
rect li 1.26 0.22 1.43 1.02
rect li [expr {$middle - 0.085}] 1.46 [expr {$middle + 0.085}] [expr {$top + 1.085}]
rect li 1.37 2.68 1.70 2.85
rect mcon 1.26 0.3 1.43 0.94
pair mcon 0.78 1.54 0.95 2.34
rect mcon 1.45 2.68 1.62 2.85

rect m1 -0.16 2.65 [expr {$w + 0.16}] 2.88
pair m1 0.705 1.51 1.025 2.37
via_stack 0.865 1.675
via_stack [expr {$w - 0.865}] 1.675
rect m1 1.2 0.27 1.49 0.97
rect m1 1.2 0.47 [expr {$w - 0.705}] 0.77
via_stack [expr {$w - 0.865}] 0.62
pair m2 0.735 0.4 0.995 $top

# column tiles
proc column {name cells {precharge 1}} {
    global width height tap_height precharge_height
    load $name
    if {$precharge} {
        place alsrep_precharge_tile 0 0
    } else {
        rect m1 -0.16 2.65 [expr {$width + 0.16}] 2.88
    }
    place alsrep_tap 0 $precharge_height
    set base [expr {$precharge_height + $tap_height}]
    set slot 0
    foreach cell $cells {
        if {$slot % 2} {
            place $cell 0 [expr {$base + $slot * $height}]
        } else {
            place $cell 0 [expr {$base + ($slot + 1) * $height}] v
        }
        incr slot
    }
    place alsrep_tap 0 [expr {$base + $slot * $height}]
}

proc repeat {cell count} {
    return [lrepeat $count $cell]
}

column alsrep_column [concat alsrep_bitcell_end [repeat alsrep_bitcell $rows] alsrep_bitcell_end]
column alsrep_replica_column [concat alsrep_bitcell_end [repeat alsrep_bitcell_cut $switched] \
    [repeat alsrep_bitcell_end [expr {$rows - $switched + 1}]]]
column alsrep_dummy_left [concat alsrep_bitcell_end [repeat alsrep_bitcell_tied $rows] alsrep_bitcell_end] 0
column alsrep_dummy_right [concat alsrep_bitcell_end [repeat alsrep_bitcell_tied $switched] \
    [repeat alsrep_bitcell_end [expr {$rows - $switched + 1}]]] 0

# blb of the replica column and both bitlines of the dummy columns go to the vdd rail
set vdd_rail [expr {$precharge_height + 1.0}]
load alsrep_replica_column
via_stack [expr {$width - 0.865}] $vdd_rail
foreach name {alsrep_dummy_left alsrep_dummy_right} {
    load $name
    via_stack 0.865 $vdd_rail
    via_stack [expr {$width - 0.865}] $vdd_rail
}

# replica wordline load: one access-sized device of 0.42/0.15 on vss and one on vdd,
# drawn in the bitcell's frame so it mirrors with the rows
set finger_width 0.42
set fingers 1
load alsrep_wordline_load
set pitch 0.45
set strip_low 0.235
set strip_high [expr {$strip_low + $finger_width}]
set start 0.6
foreach supply {vss vdd} {
    set left $start
    for {set finger 0} {$finger <= $fingers} {incr finger} {
        set x [expr {$left + 0.06 + $finger * $pitch}]
        rect ndc $x [expr {$strip_low + 0.04}] [expr {$x + 0.17}] [expr {$strip_high - 0.04}]
        rect li $x -0.085 [expr {$x + 0.17}] [expr {$strip_high + 0.04}]
        if {$finger < $fingers} {
            rect poly [expr {$x + 0.235}] 0.105 [expr {$x + 0.385}] 0.965
        }
    }
    set right [expr {$x + 0.23}]
    rect ndiff $left $strip_low $right $strip_high
    rect li $left -0.085 $right 0.085
    for {set finger 0} {$finger <= $fingers} {incr finger 2} {
        set x [expr {$left + 0.06 + $finger * $pitch}]
        rect mcon $x -0.085 [expr {$x + 0.17}] 0.085
    }
    set end($supply) $right
    set start [expr {$right + 0.27}]
}
rect poly 0.42 0.815 [expr {$end(vdd) - 0.06}] 0.965
rect poly 0.42 0.885 0.75 1.155
rect pc 0.5 0.935 0.67 1.105
rect li 0.42 0.935 0.76 1.105
rect mcon 0.5 0.935 0.67 1.105
set load_width [expr {$end(vdd) + 0.6}]
rect m1 -0.16 -0.13 [expr {$end(vss) + 0.05}] 0.13
rect m1 [expr {$end(vss) + 0.19}] -0.13 $load_width 0.13
rect m1 0 0.905 $load_width 1.135
via_stack [expr {$load_width - 0.28}] 0
rect m2 [expr {$load_width - 0.41}] 0 [expr {$load_width - 0.15}] $height

# the load column: tap rows and a vdd line beside the loads
load alsrep_load_column
set base [expr {$precharge_height + $tap_height}]
set vdd_x [expr {$load_width - 0.28}]
foreach y [list $precharge_height [expr {$base + ($rows + 2) * $height}]] {
    rect m1 -0.16 [expr {$y + 0.4}] $load_width [expr {$y + 0.7}]
    rect m1 -0.16 [expr {$y + 0.85}] $load_width [expr {$y + 1.15}]
    rect psd 0.6 [expr {$y + 0.45}] [expr {$load_width - 0.6}] [expr {$y + 0.7}]
    rect psc 0.72 [expr {$y + 0.49}] [expr {$load_width - 0.72}] [expr {$y + 0.66}]
    rect mcon 0.72 [expr {$y + 0.49}] [expr {$load_width - 0.72}] [expr {$y + 0.66}]
    rect li 0.64 [expr {$y + 0.49}] [expr {$load_width - 0.64}] [expr {$y + 0.66}]
}
rect m2 [expr {$vdd_x - 0.13}] [expr {$precharge_height + 0.85}] [expr {$vdd_x + 0.13}] [expr {$base + ($switched + 1) * $height}]
via_stack $vdd_x [expr {$precharge_height + 1.0}]
for {set row 0} {$row < $switched} {incr row} {
    set slot [expr {$row + 1}]
    if {$slot % 2} {
        place alsrep_wordline_load 0 [expr {$base + $slot * $height}]
    } else {
        place alsrep_wordline_load 0 [expr {$base + ($slot + 1) * $height}] v
    }
}

# array: decoder on the left, dummy, 16 columns, replica, dummy, loads
load alsrep_array
place alsrep_dummy_left 0 0
for {set index 0} {$index < $columns} {incr index} {
    place alsrep_column [expr {($index + 1) * $width}] 0
}
place alsrep_replica_column [expr {($columns + 1) * $width}] 0
place alsrep_dummy_right [expr {($columns + 2) * $width}] 0
set load_x [expr {($columns + 3) * $width}]
place alsrep_load_column $load_x 0

# ports, each on a piece of the top cell's own metal
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name center $layer
    port make
}

for {set index 0} {$index < $columns} {incr index} {
    set x [expr {($index + 1) * $width}]
    pin bl$index m2 [expr {$x + 0.735}] 0.4 [expr {$x + 0.995}] 0.7
    pin blb$index m2 [expr {$x + $width - 0.995}] 0.4 [expr {$x + $width - 0.735}] 0.7
}
set x [expr {($columns + 1) * $width}]
pin rbl m2 [expr {$x + 0.735}] 0.4 [expr {$x + 0.995}] 0.7
for {set row 0} {$row < $rows} {incr row} {
    set slot [expr {$row + 1}]
    if {$slot % 2} {
        set y [expr {$base + $slot * $height + 0.905}]
    } else {
        set y [expr {$base + ($slot + 1) * $height - 1.135}]
    }
    pin wl$row m1 0 $y 0.3 [expr {$y + 0.23}]
    if {$row < $switched} {
        set x [expr {$load_x + $load_width}]
        pin rwl$row m1 [expr {$x - 0.3}] $y $x [expr {$y + 0.23}]
    }
}
pin pch_b m1 0 2.65 0.3 2.88
pin vdd m1 0 [expr {$precharge_height + 0.85}] 0.3 [expr {$precharge_height + 1.15}]
pin vss m1 0 [expr {$precharge_height + 0.4}] 0.3 [expr {$precharge_height + 0.7}]

file mkdir build/layout
gds write build/layout/alsrep_array.gds

# The tiles get their ports only after the array is written, so that the array's
# GDS keeps no label below its top cell. Each tile is written with its subcells.
proc row_pin {name layer row x0 y0 x1 y1} {
    global base height
    set slot [expr {$row + 1}]
    if {$slot % 2} {
        set bottom [expr {$base + $slot * $height}]
        pin $name $layer $x0 [expr {$bottom + $y0}] $x1 [expr {$bottom + $y1}]
    } else {
        set top [expr {$base + ($slot + 1) * $height}]
        pin $name $layer $x0 [expr {$top - $y1}] $x1 [expr {$top - $y0}]
    }
}

proc tile_ports {bitline cells wordline track_start} {
    global precharge_height
    pin $bitline m2 0.735 0.4 0.995 0.7
    for {set row 0} {$row < $cells} {incr row} {
        row_pin $wordline$row m1 $row $track_start 0.905 [expr {$track_start + 0.3}] 1.135
        row_pin q$row li $row 1.1 0.595 1.4 0.765
        row_pin qb$row m1 $row 2.6 0.3 2.9 0.6
    }
    pin pch_b m1 0 2.65 0.3 2.88
    pin vdd m1 0 [expr {$precharge_height + 0.85}] 0.3 [expr {$precharge_height + 1.15}]
    pin vss m1 0 [expr {$precharge_height + 0.4}] 0.3 [expr {$precharge_height + 0.7}]
}

load alsrep_column
tile_ports bl $rows wl 0
pin blb m2 [expr {$width - 0.995}] 0.4 [expr {$width - 0.735}] 0.7
gds write build/layout/alsrep_column.gds

# the replica wordline tracks start 0.14 um in from the tile's left edge
load alsrep_replica_column
tile_ports rbl $switched rwl 0.14
gds write build/layout/alsrep_replica_column.gds
quit -noprompt
