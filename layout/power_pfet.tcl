# ---------------------------------------------------------------------------
# power_pfet.tcl   layout of the pFET power switch
# ---------------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_pfet.tcl

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ---------------------------------------------------------------------------
# Array geometry, in um
# ---------------------------------------------------------------------------

set columns    4
set rows       4
set unit_pitch 14.12
set row_pitch  7.3
set stripes    23
set stripe_x0  -6.6
set stripe_dx  0.6

set left   -7.06
set right  [expr {($columns - 1) * $unit_pitch + 7.06}]
set top    [expr {($rows - 1) * $row_pitch}]

# ---------------------------------------------------------------------------
# Unit finger cell
# ---------------------------------------------------------------------------

# One 110 um device of 22 fingers of 5 um, gates contacted at the top only.
# Even stripes are sources (VOUT), odd stripes drains (LX), so the LX
# junction is the 11 inner stripes. Sources join a Metal2 strap on the lower
# half of the fingers and drains one on the upper half.
load power_pfet_unit
box values 0 0 0 0
sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] {
    w 5 l 0.22 nf 22 guard 0 topc 1 botc 0
    viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1}]

rect metal2 -7.06 0.20 7.06 2.30
rect metal2 -7.06 -2.45 7.06 -0.20
for {set stripe 0} {$stripe < $stripes} {incr stripe} {
    set x [expr {$stripe_x0 + $stripe * $stripe_dx}]
    if {$stripe % 2} {
        rect via1 [expr {$x - 0.1}] 0.30 [expr {$x + 0.1}] 2.20
    } else {
        rect via1 [expr {$x - 0.1}] -2.40 [expr {$x + 0.1}] -0.30
    }
}

# ---------------------------------------------------------------------------
# Array of units
# ---------------------------------------------------------------------------

load power_pfet
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        getcell power_pfet_unit child 0 0 parent \
            [expr {$column * $unit_pitch}]um [expr {$row * $row_pitch}]um
        identify unit_${row}_${column}
    }
}

# ---------------------------------------------------------------------------
# N-well and its ties
# ---------------------------------------------------------------------------

# A 1 um n+ tap runs below every row and above the last, all on VOUT.
rect nwell [expr {$left - 0.5}] -4.6 [expr {$right + 0.5}] [expr {$top + 4.5}]
for {set row -1} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch + 3.1}]
    rect nsd    -6.9 $y [expr {$right - 0.2}] [expr {$y + 1.0}]
    rect metal1 -6.9 $y [expr {$right - 0.2}] [expr {$y + 1.0}]
    rect nsc    -6.8 [expr {$y + 0.1}] [expr {$right - 0.3}] [expr {$y + 0.9}]
    rect metal2 -6.9 $y [expr {$right - 0.2}] [expr {$y + 1.0}]
    rect via1   -6.8 [expr {$y + 0.1}] [expr {$right - 0.3}] [expr {$y + 0.9}]
}

# ---------------------------------------------------------------------------
# Gate bars and gate bus
# ---------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $row_pitch + 2.545}]
    rect metal1 -9.6 $y [expr {$right - 0.1}] [expr {$y + 0.255}]
}
rect metal1 -9.6 2.545 -8.1 [expr {$top + 2.8}]
rect metal2 -9.6 2.545 -8.1 [expr {$top + 2.8}]
rect via1   -9.5 2.6 -8.2 [expr {$top + 2.745}]

# ---------------------------------------------------------------------------
# LX and VOUT combs on Metal3 and Metal4
# ---------------------------------------------------------------------------

# Fingers alternate LX and VOUT at 2.8 um. LX joins a bar above the array
# and VOUT one below it, and each finger is doubled on Metal4. Via3 is kept
# off the Via2 rows, since overlapping cut arrays are written twice.
set comb_pitch 2.8
set comb_width 2.2
set fingers    [expr {int(($right - $left) / $comb_pitch)}]
set lx_bar     [list [expr {$top + 4.9}] [expr {$top + 13.9}]]
set vout_bar   {-14.0 -5.0}
for {set finger 0} {$finger < $fingers} {incr finger} {
    set x1 [expr {$left + 0.3 + $finger * $comb_pitch}]
    set x2 [expr {$x1 + $comb_width}]
    if {$finger % 2} {
        set y1 [lindex $vout_bar 0]
        set y2 [expr {$top + 4.1}]
        set via_rows {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend via_rows [expr {$row * $row_pitch - 2.35}] [expr {$row * $row_pitch - 0.30}]
        }
        for {set row -1} {$row < $rows} {incr row} {
            lappend via_rows [expr {$row * $row_pitch + 3.2}] [expr {$row * $row_pitch + 4.0}]
        }
    } else {
        set y1 0.2
        set y2 [lindex $lx_bar 1]
        set via_rows {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend via_rows [expr {$row * $row_pitch + 0.30}] [expr {$row * $row_pitch + 2.20}]
        }
    }
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    set bottom [expr {$y1 + 0.1}]
    foreach {v1 v2} [lsort -real -stride 2 $via_rows] {
        rect via2 [expr {$x1 + 0.1}] $v1 [expr {$x2 - 0.1}] $v2
        if {$v1 - $bottom > 0.5} {
            rect via3 [expr {$x1 + 0.1}] $bottom [expr {$x2 - 0.1}] [expr {$v1 - 0.1}]
        }
        set bottom [expr {$v2 + 0.1}]
    }
    if {$y2 - 0.1 - $bottom > 0.4} {
        rect via3 [expr {$x1 + 0.1}] $bottom [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# The bars add Metal5. Via3 takes the lower half of a bar and Via4 the
# upper half, because cut arrays that overlap are written twice.
foreach bar [list $lx_bar $vout_bar] {
    lassign $bar y1 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    foreach layer {metal3 metal4 metal5} {
        rect $layer $left $y1 $right $y2
    }
    rect via3 [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$middle - 0.2}]
    rect via4 [expr {$left + 0.1}] [expr {$middle + 0.2}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# LX and VOUT are labelled at the outer edge of their bar's centre, where the
# level above is meant to connect, so that the extracted resistance counts
# the bar from there.
set centre [expr {($left + $right) / 2.0}]
box values [expr {$centre - 1}]um [expr {[lindex $lx_bar 1] - 2}]um [expr {$centre + 1}]um [lindex $lx_bar 1]um
label LX c metal5
port make 1
box values -9.6um 2.545um -8.1um [expr {$top + 2.8}]um
label GP c metal2
port make 2
box values [expr {$centre - 1}]um [lindex $vout_bar 0]um [expr {$centre + 1}]um [expr {[lindex $vout_bar 0] + 2}]um
label VOUT c metal5
port make 3

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/power_pfet.gds
quit -noprompt
