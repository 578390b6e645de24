# ---------------------------------------------------------------------------
# driver_p.tcl   layout of the pFET gate driver
# ---------------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/driver_p.tcl

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The kit's generator draws about the origin, so each device is its own
# cell, placed by its origin.
proc device {name kind x y w nf} {
    load driver_p_$name
    box values 0 0 0 0
    if {$kind eq "pmos"} {set contacts {topc 0 botc 1}} else {set contacts {topc 1 botc 0}}
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] $contacts \
        [list w $w l 0.13 nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1]]
    load driver_p
    getcell driver_p_$name child 0 0 parent ${x}um ${y}um
}

# ---------------------------------------------------------------------------
# Geometry, in um
# ---------------------------------------------------------------------------

# Gates of every pFET are contacted on the line gate_p, and those of every
# nFET on gate_n. Stripe i of a device lies at pitch * (i - nf / 2) from its
# centre, even stripes are sources and odd stripes drains.
set pitch   0.51
set gate_p  1.0
set gate_n  -1.0
set vddc    {9.6 10.6}
set vss     {-6.6 -5.6}
set right   10.4

# Widths are those of one finger.
#   stage  centre  wp  ngp  wn  ngn
set stages {
    {1  1.6  2  1  1  1}
    {2  4.6  4  2  4  1}
    {3  8.0  8  4  4  4}
}

load driver_p
rect nwell 0 [expr {$gate_p - 0.3}] $right 11.0

# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------

set input_x 0.2
foreach stage $stages {
    lassign $stage index x wp ngp wn ngn
    device mp$index pmos $x [expr {$gate_p + $wp / 2.0}] $wp $ngp
    device mn$index nmos $x [expr {$gate_n - $wn / 2.0}] $wn $ngn

    # gate bars out to a bridge on the left, fed by the previous stage
    set bridge [expr {$x - max($ngp, $ngn) * $pitch / 2.0 - 0.5}]
    rect metal1 [expr {$bridge - 0.2}] [expr {$gate_p - 0.205}] $x [expr {$gate_p - 0.045}]
    rect metal1 [expr {$bridge - 0.2}] [expr {$gate_n + 0.045}] $x [expr {$gate_n + 0.205}]
    rect metal1 [expr {$bridge - 0.2}] [expr {$gate_n + 0.045}] [expr {$bridge + 0.2}] [expr {$gate_p - 0.045}]
    rect metal2 $input_x -0.2 [expr {$bridge + 0.2}] 0.2
    rect via1 [expr {$bridge - 0.1}] -0.1 [expr {$bridge + 0.1}] 0.1

    # sources out to the rails, drains up and down to the output on Metal2
    foreach {kind w nf} [list p $wp $ngp n $wn $ngn] {
        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            set sx [expr {$x + $pitch * ($stripe - $nf / 2.0)}]
            if {$kind eq "p"} {
                set y1 [expr {$gate_p + 0.25}]
                set y2 [expr {$gate_p + $w - 0.05}]
            } else {
                set y1 [expr {$gate_n - $w + 0.05}]
                set y2 [expr {$gate_n - 0.25}]
            }
            if {$stripe % 2} {
                rect via1 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
                rect metal2 [expr {$sx - 0.13}] [expr {min($y1, 0)}] [expr {$sx + 0.13}] [expr {max($y2, 0)}]
            } elseif {$kind eq "p"} {
                rect metal1 [expr {$sx - 0.13}] $y2 [expr {$sx + 0.13}] [lindex $vddc 0]
            } else {
                rect metal1 [expr {$sx - 0.13}] [lindex $vss 1] [expr {$sx + 0.13}] $y1
            }
        }
    }
    set input_x [expr {$x - max($ngp, $ngn) * $pitch / 2.0}]
}
rect metal2 $input_x -0.2 $right 0.2

# ---------------------------------------------------------------------------
# Rails and well ties
# ---------------------------------------------------------------------------

lassign $vddc y1 y2
rect nsd    0.3 $y1 [expr {$right - 0.3}] $y2
rect metal1 0.3 $y1 [expr {$right - 0.3}] $y2
rect nsc    0.4 [expr {$y1 + 0.1}] [expr {$right - 0.4}] [expr {$y2 - 0.1}]
lassign $vss y1 y2
rect psd    0.3 $y1 [expr {$right - 0.3}] $y2
rect metal1 0.3 $y1 [expr {$right - 0.3}] $y2
rect psc    0.4 [expr {$y1 + 0.1}] [expr {$right - 0.4}] [expr {$y2 - 0.1}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# GP leaves on the right, the side that faces the switch's gate bus.
box values 0.2um -0.2um 0.6um 0.2um
label IN c metal2
port make 1
box values [expr {$right - 0.4}]um -0.2um ${right}um 0.2um
label GP c metal2
port make 2
box values 0.3um [lindex $vddc 0]um [expr {$right - 0.3}]um [lindex $vddc 1]um
label VDDC c metal1
port make 3
box values 0.3um [lindex $vss 0]um [expr {$right - 0.3}]um [lindex $vss 1]um
label VSS c metal1
port make 4

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/driver_p.gds
quit -noprompt
