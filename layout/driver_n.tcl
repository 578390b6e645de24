# ---------------------------------------------------------------------------
# driver_n.tcl   nFET gate driver, four tapered inverters
# ---------------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/driver_n.tcl

# ---------------------------------------------------------------------------
# Stages, um
# ---------------------------------------------------------------------------

# Widths are per finger.
#     nFET                   pFET
#     fingers width length   fingers width length
set stages {
    {1       1.0   0.13     1       2.0   0.13}
    {1       3.0   0.13     1       6.0   0.13}
    {2       5.0   0.13     4       5.0   0.13}
    {4       7.0   0.13     8       8.75  0.15}
}

set n_top    8.4
set p_bottom [expr {$n_top + 2.0}]
set p_top    [expr {$p_bottom + 8.75}]
set rail_y   [expr {$p_top + 0.3}]
set cell_top [expr {$rail_y + 1.3}]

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

# A multi-finger device whose gates meet in a poly bar on the side facing
# the other row. Sources run on Metal1 to the rail (rail_edge), drains go
# up through Via1 into a Metal2 strap. Returns the right edge of the
# active area.
proc device {kind x0 fingers width length active_y1 active_y2 rail_edge} {
    set pitch [expr {$length + 0.38}]
    set first_x [expr {$x0 + 0.15 + 0.08}]
    set last_x  [expr {$first_x + $fingers * $pitch}]
    if {$kind eq "n"} {
        set diffusion ndiff
        set contact   ndc
        set bar_y1 [expr {$active_y2 + 0.25}]
        set poly_y1 [expr {$active_y1 - 0.18}]
        set poly_y2 [expr {$active_y2 + 0.55}]
    } else {
        set diffusion pdiff
        set contact   pdc
        set bar_y1 [expr {$active_y1 - 0.55}]
        set poly_y1 [expr {$active_y1 - 0.55}]
        set poly_y2 [expr {$active_y2 + 0.18}]
    }

    rect $diffusion [expr {$first_x - 0.15}] $active_y1 [expr {$last_x + 0.15}] $active_y2

    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate_x [expr {$first_x + $finger * $pitch + 0.19}]
        rect poly $gate_x $poly_y1 [expr {$gate_x + $length}] $poly_y2
    }
    set middle [expr {($first_x + $last_x) / 2.0}]
    set bar_x1 [expr {min($first_x + 0.19, $middle - 0.15)}]
    set bar_x2 [expr {max($last_x - 0.19, $middle + 0.15)}]
    rect poly $bar_x1 $bar_y1 $bar_x2 [expr {$bar_y1 + 0.3}]
    rect pc [expr {$bar_x1 + 0.07}] [expr {$bar_y1 + 0.07}] [expr {$bar_x2 - 0.07}] [expr {$bar_y1 + 0.23}]

    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$first_x + $column * $pitch}]
        rect $contact [expr {$x - 0.08}] [expr {$active_y1 + 0.07}] [expr {$x + 0.08}] [expr {$active_y2 - 0.07}]
        if {$column % 2 == 0} {
            if {$kind eq "n"} {
                rect m1 [expr {$x - 0.13}] $rail_edge [expr {$x + 0.13}] [expr {$active_y2 - 0.02}]
            } else {
                rect m1 [expr {$x - 0.13}] [expr {$active_y1 + 0.02}] [expr {$x + 0.13}] $rail_edge
            }
        } else {
            rect m1   [expr {$x - 0.13}] [expr {$active_y1 + 0.02}] [expr {$x + 0.13}] [expr {$active_y2 - 0.02}]
            rect via1 [expr {$x - 0.1}] [expr {$active_y1 + 0.1}] [expr {$x + 0.1}] [expr {$active_y2 - 0.1}]
        }
    }
    return [expr {$last_x + 0.15}]
}

cellname create driver_n
load driver_n

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

set x 0.0
set stage_edges {}
foreach stage $stages {
    lassign $stage n_fingers n_width n_length p_fingers p_width p_length
    set n_pitch [expr {$n_length + 0.38}]
    set p_pitch [expr {$p_length + 0.38}]
    set span [expr {max($n_fingers * $n_pitch, $p_fingers * $p_pitch) + 0.46}]
    lappend stage_edges [list $x $span]
    set x [expr {$x + $span + 1.9}]
}
set cell_width [expr {$x - 0.5}]

rect m1  0 0 $cell_width 1.2
rect psd 0.2 0.3 [expr {$cell_width - 0.2}] 0.9
rect psc 0.35 0.52 [expr {$cell_width - 0.35}] 0.68

rect nwell -0.5 [expr {$n_top + 1.1}] [expr {$cell_width + 0.5}] [expr {$cell_top + 0.5}]
rect m1  0 $rail_y $cell_width $cell_top
rect nsd 0.2 [expr {$rail_y + 0.15}] [expr {$cell_width - 0.2}] [expr {$rail_y + 1.15}]
rect nsc 0.35 [expr {$rail_y + 0.57}] [expr {$cell_width - 0.35}] [expr {$rail_y + 0.73}]

# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------

# Each stage's output rises on a Metal2 strip at its right edge and runs
# along the gap between the rows into the next stage's gate strap.
set gate_y1 [expr {$n_top + 0.2}]
set gate_y2 [expr {$p_bottom - 0.2}]
set wire_y1 [expr {$n_top + 0.6}]
set wire_y2 [expr {$p_bottom - 0.6}]
set index 0
foreach stage $stages edge $stage_edges {
    lassign $stage n_fingers n_width n_length p_fingers p_width p_length
    lassign $edge x0 span
    set n_y1 [expr {$n_top - $n_width}]
    set p_y2 [expr {$p_bottom + $p_width}]
    device n $x0 $n_fingers $n_width $n_length $n_y1 $n_top 1.0
    device p $x0 $p_fingers $p_width $p_length $p_bottom $p_y2 [expr {$rail_y + 0.2}]

    rect m1 $x0 $gate_y1 [expr {$x0 + $span}] $gate_y2
    set out_x1 [expr {$x0 + $span + 0.3}]
    set out_x2 [expr {$out_x1 + 0.8}]
    rect m2 $x0 [expr {$n_y1 + 0.05}] $out_x2 [expr {$n_top - 0.05}]
    rect m2 $x0 [expr {$p_bottom + 0.05}] $out_x2 [expr {$p_y2 - 0.05}]
    rect m2 $out_x1 [expr {$n_y1 + 0.05}] $out_x2 [expr {$p_y2 - 0.05}]

    if {$index > 0} {
        rect m2   $previous_out $wire_y1 [expr {$x0 + 0.8}] $wire_y2
        rect via1 [expr {$x0 + 0.2}] [expr {$wire_y1 + 0.05}] [expr {$x0 + 0.7}] [expr {$wire_y2 - 0.05}]
    }
    set previous_out $out_x1
    incr index
}

# Input strap from the west edge
rect m2   -0.6 $wire_y1 0.8 $wire_y2
rect via1 0.2 [expr {$wire_y1 + 0.05}] 0.7 [expr {$wire_y2 - 0.05}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

proc pin {name layer x y index} {
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

set middle_y [expr {($wire_y1 + $wire_y2) / 2.0}]
pin IN   m2 -0.5 $middle_y 1
pin GN   m2 [expr {$previous_out + 0.4}] $middle_y 2
pin VDDC m1 [expr {$cell_width / 2.0}] [expr {$cell_top - 0.05}] 3
pin VSS  m1 [expr {$cell_width / 2.0}] 0.05 4

# ---------------------------------------------------------------------------
# Checks and output
# ---------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
file mkdir build/layout
gds write build/layout/driver_n.gds
quit -noprompt
