# ---------------------------------------------------------------------------
# power_nfet.tcl   nFET power switch, 16 units of 54 fingers
# ---------------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_nfet.tcl

# ---------------------------------------------------------------------------
# Dimensions, um
# ---------------------------------------------------------------------------

# A 0.16 um contact 0.11 um from each gate sets the 0.51 um finger pitch.
set fingers        54
set width          5.0
set length         0.13
set pitch          0.51
set columns        4
set rows           4
set cell_width     28.5
set cell_height    7.4
set active_y       1.4
set stripe_count   6
set stripe_width   4.25
set bus_width      12.0
set bus_gap        1.0
set gate_bus_width 2.0
set gate_bus_gap   1.0

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# ---------------------------------------------------------------------------
# Unit cell
# ---------------------------------------------------------------------------

# Stripes of diffusion contacts alternate source and drain, with sources
# at both ends. Sources run down on Metal1 into the VSS bus over the
# substrate tie and up through Via1 into the lower Metal2 plate, drains
# into the upper one. The gates meet in a poly bar along the top.
cellname create power_nfet_unit
load power_nfet_unit

set top_y    [expr {$active_y + $width}]
set middle_y [expr {$active_y + $width / 2.0}]
set first_x  0.4
set last_x   [expr {$first_x + $fingers * $pitch}]

# Substrate tie and VSS bus
rect psd  0.2 0.1 [expr {$cell_width - 0.2}] 0.5
rect psc  0.35 0.22 [expr {$cell_width - 0.35}] 0.38
rect m1   0 0 $cell_width 1.2
rect via1 0.3 0.65 [expr {$cell_width - 0.3}] 0.95

# Fingers and gate bar
rect ndiff [expr {$first_x - 0.15}] $active_y [expr {$last_x + 0.15}] $top_y

for {set finger 0} {$finger < $fingers} {incr finger} {
    set gate_x [expr {$first_x + $finger * $pitch + 0.19}]
    rect poly $gate_x [expr {$active_y - 0.18}] [expr {$gate_x + $length}] [expr {$top_y + 0.55}]
}
rect poly [expr {$first_x + 0.19}] [expr {$top_y + 0.25}] [expr {$last_x - 0.19}] [expr {$top_y + 0.55}]
rect pc   [expr {$first_x + 0.26}] [expr {$top_y + 0.32}] [expr {$last_x - 0.26}] [expr {$top_y + 0.48}]
rect m1   0 [expr {$top_y + 0.2}] $cell_width [expr {$top_y + 0.7}]

# Source and drain stripes
for {set column 0} {$column <= $fingers} {incr column} {
    set x [expr {$first_x + $column * $pitch}]
    rect ndc [expr {$x - 0.08}] [expr {$active_y + 0.07}] [expr {$x + 0.08}] [expr {$top_y - 0.07}]
    if {$column % 2 == 0} {
        rect m1   [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] [expr {$top_y - 0.02}]
        rect via1 [expr {$x - 0.1}] [expr {$active_y + 0.1}] [expr {$x + 0.1}] [expr {$middle_y - 0.2}]
    } else {
        rect m1   [expr {$x - 0.13}] [expr {$active_y + 0.02}] [expr {$x + 0.13}] [expr {$top_y - 0.02}]
        rect via1 [expr {$x - 0.1}] [expr {$middle_y + 0.2}] [expr {$x + 0.1}] [expr {$top_y - 0.1}]
    }
}
rect m2 0 0 $cell_width [expr {$middle_y - 0.15}]
rect m2 0 [expr {$middle_y + 0.15}] $cell_width $top_y

# Stripes of Metal3 to Metal5 alternate LX and VSS, and each lands on its
# own Metal2 plate
set stripe_pitch [expr {double($cell_width) / $stripe_count}]
for {set stripe 0} {$stripe < $stripe_count} {incr stripe} {
    set x1 [expr {0.25 + $stripe * $stripe_pitch}]
    set x2 [expr {$x1 + $stripe_width}]
    foreach layer {m3 m4 m5} {
        rect $layer $x1 0 $x2 $cell_height
    }
    foreach layer {via3 via4} {
        rect $layer [expr {$x1 + 0.1}] 0.15 [expr {$x2 - 0.1}] [expr {$cell_height - 0.15}]
    }
    if {$stripe % 2 == 0} {
        rect via2 [expr {$x1 + 0.1}] [expr {$middle_y + 0.25}] [expr {$x2 - 0.1}] [expr {$top_y - 0.1}]
    } else {
        rect via2 [expr {$x1 + 0.1}] 0.15 [expr {$x2 - 0.1}] [expr {$middle_y - 0.25}]
    }
}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

cellname create power_nfet
load power_nfet
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $cell_width}]
        set y [expr {$row * $cell_height}]
        box values [um $x]um [um $y]um [um $x]um [um $y]um
        getcell power_nfet_unit child 0 0
    }
}
set array_width  [expr {$columns * $cell_width}]
set array_height [expr {$rows * $cell_height}]

# ---------------------------------------------------------------------------
# LX and VSS buses
# ---------------------------------------------------------------------------

# Each bus stacks Metal3 to TopMetal1, which gives it about an eighth
# of the sheet resistance of Metal3 alone.
proc bus {x1 y1 x2 y2} {
    foreach layer {m3 m4 m5 m6} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via3 via4} {
        rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}

set lx_y1 [expr {$array_height + $bus_gap}]
set lx_y2 [expr {$lx_y1 + $bus_width}]
set vss_y2 [expr {-$bus_gap}]
set vss_y1 [expr {$vss_y2 - $bus_width}]
bus 0 $lx_y1 $array_width $lx_y2
bus 0 $vss_y1 $array_width $vss_y2

for {set column 0} {$column < $columns} {incr column} {
    for {set stripe 0} {$stripe < $stripe_count} {incr stripe} {
        set x1 [expr {$column * $cell_width + 0.25 + $stripe * $stripe_pitch}]
        set x2 [expr {$x1 + $stripe_width}]
        foreach layer {m3 m4 m5} {
            if {$stripe % 2 == 0} {
                rect $layer $x1 $array_height $x2 $lx_y1
            } else {
                rect $layer $x1 $vss_y2 $x2 0
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Gate bus
# ---------------------------------------------------------------------------

set gate_x2 [expr {-$gate_bus_gap}]
set gate_x1 [expr {$gate_x2 - $gate_bus_width}]
rect m2 $gate_x1 0 $gate_x2 $array_height
for {set row 0} {$row < $rows} {incr row} {
    set strap_y1 [expr {$row * $cell_height + $top_y + 0.2}]
    set strap_y2 [expr {$strap_y1 + 0.5}]
    rect m1   $gate_x1 $strap_y1 0 $strap_y2
    rect via1 [expr {$gate_x1 + 0.1}] [expr {$strap_y1 + 0.05}] [expr {$gate_x2 - 0.1}] [expr {$strap_y2 - 0.05}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc pin {name layer x y index} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

set middle_x [expr {$array_width / 2.0}]
pin LX  m6 $middle_x [expr {$lx_y2 - 0.2}] 1
pin GN  m2 [expr {($gate_x1 + $gate_x2) / 2.0}] [expr {$array_height / 2.0}] 2
pin VSS m6 $middle_x [expr {$vss_y1 + 0.2}] 3

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
file mkdir build/layout
gds write build/layout/power_nfet.gds
quit -noprompt
