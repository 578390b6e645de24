# ---------------------------------------------------------------------------
# comparator.tcl   layout of the strobed comparator
# ---------------------------------------------------------------------------

set build build/layout
file mkdir $build

# ---------------------------------------------------------------------------
# Load resistors from the kit PCell
# ---------------------------------------------------------------------------

# Magic's own rhigh leaves out EXTBlock, so the resistor is the kit's
# KLayout PCell, read read-only so that its layers pass through unchanged.
set pdk_python $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python
set env(PYTHONPATH) $pdk_python:$pdk_python/pycell4klayout-api/source/python
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python -c "
import klayout.db as db, sg13g2_pycell_lib
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('rhigh_load')
unit = layout.create_cell('rhigh', 'SG13_dev', {'w': '2u', 'l': '40u', 'b': 0})
top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
layout.write('$build/rhigh_load.gds')
"
gds readonly true
gds read $build/rhigh_load.gds

load comparator
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Rows: pair, strap direction, then name, type, finger width, length,
# gate, drain and source of each device
# ---------------------------------------------------------------------------

# Fingers of one device carry a letter suffix. The input pair runs
# ABBA ABBA between its two replica fingers, with a dummy at each end.
set rows {
  {0 up} {
    DUMMYa pmos 4 0.5 VDDC VDDC VDDC
    MBIASa pmos 4 0.5 BIAS BIAS VDDC
    MINPa pmos 4 0.5 BIAS XA INP
    MINNa pmos 4 0.5 BIAS XB INN
    MINNb pmos 4 0.5 BIAS XB INN
    MINPb pmos 4 0.5 BIAS XA INP
    MINPc pmos 4 0.5 BIAS XA INP
    MINNc pmos 4 0.5 BIAS XB INN
    MINNd pmos 4 0.5 BIAS XB INN
    MINPd pmos 4 0.5 BIAS XA INP
    MBIASb pmos 4 0.5 BIAS BIAS VDDC
    DUMMYb pmos 4 0.5 VDDC VDDC VDDC
  }
  {1 up} {
    MFOOT nmos 2 0.13 STROBE FOOT VSS
    M5 nmos 0.3 1.5 STROBE W1 VSS
    M7 nmos 1 0.13 W1 LATCH_CLOCK VSS
    M9 nmos 0.3 1.5 LATCH_CLOCK W3 VSS
    M11 nmos 0.3 0.13 W3 CLOSED VSS
    M24 nmos 0.3 1 OA HA VSS
    M26 nmos 0.3 1 OB HB VSS
    M12a nmos 1 0.13 LATCH_CLOCK TAIL VSS
    M13 nmos 2 0.5 XA DA TAIL
    M15 nmos 2 0.3 OB OA DA
    M16 nmos 2 0.3 OA OB DB
    M14 nmos 2 0.5 XB DB TAIL
    M12b nmos 1 0.13 LATCH_CLOCK TAIL VSS
    M30 nmos 0.5 0.13 OA SETA VSS
    M31 nmos 0.3 0.13 HB SETA VSS
    M32 nmos 0.3 0.13 CLOSED SETA VSS
    M36 nmos 0.5 0.13 OB SETB VSS
    M37 nmos 0.3 0.13 HA SETB VSS
    M38 nmos 0.3 0.13 CLOSED SETB VSS
  }
  {1 down} {
    M4 pmos 0.6 1.5 STROBE W1 VDDC
    M6 pmos 2 0.13 W1 LATCH_CLOCK VDDC
    M8 pmos 0.6 1.5 LATCH_CLOCK W3 VDDC
    M10 pmos 0.6 0.13 W3 CLOSED VDDC
    M19 pmos 0.5 0.13 LATCH_CLOCK OA VDDC
    M21 pmos 0.5 0.13 LATCH_CLOCK DA VDDC
    M17 pmos 2 0.3 OB OA VDDC
    M18 pmos 2 0.3 OA OB VDDC
    M22 pmos 0.5 0.13 LATCH_CLOCK DB VDDC
    M20 pmos 0.5 0.13 LATCH_CLOCK OB VDDC
    M23 pmos 1 0.13 OA HA VDDC
    M25 pmos 1 0.13 OB HB VDDC
    M27 pmos 1 0.13 OA SA1 VDDC
    M28 pmos 1 0.13 HB SA2 SA1
    M29 pmos 1 0.13 CLOSED SETA SA2
    M33 pmos 1 0.13 OB SB1 VDDC
    M34 pmos 1 0.13 HA SB2 SB1
    M35 pmos 1 0.13 CLOSED SETB SB2
  }
  {2 up} {
    M41 nmos 0.3 0.13 RESET QA VSS
    M42 nmos 0.3 0.13 QAB QA VSS
    M45 nmos 0.3 0.13 SETA QAB VSS
    M46 nmos 0.3 0.13 QA QAB VSS
    M49 nmos 0.3 0.13 RESET QB VSS
    M50 nmos 0.3 0.13 QBB QB VSS
    M53 nmos 0.3 0.13 SETB QBB VSS
    M54 nmos 0.3 0.13 QB QBB VSS
    M56 nmos 0.5 0.13 QAB EARLY VSS
    M58 nmos 0.5 0.13 QBB LATE VSS
    M61 nmos 1 0.13 QAB DONE DN1
    M62 nmos 1 0.13 QBB DN1 VSS
  }
  {2 down} {
    M39 pmos 0.6 0.13 RESET QA1 VDDC
    M40 pmos 0.6 0.13 QAB QA QA1
    M43 pmos 0.6 0.13 SETA QAB1 VDDC
    M44 pmos 0.6 0.13 QA QAB QAB1
    M47 pmos 0.6 0.13 RESET QB1 VDDC
    M48 pmos 0.6 0.13 QBB QB QB1
    M51 pmos 0.6 0.13 SETB QBB1 VDDC
    M52 pmos 0.6 0.13 QB QBB QBB1
    M55 pmos 1 0.13 QAB EARLY VDDC
    M57 pmos 1 0.13 QBB LATE VDDC
    M59 pmos 1 0.13 QAB DONE VDDC
    M60 pmos 1 0.13 QBB DONE VDDC
  }
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set left      14.0
set gap       1.2
set track     0.6
set tap_space 1.4

# Each terminal becomes {x y net channel kind}. An n row sends every strap
# up and the p row above it sends every strap down, into two channels that
# touch, so the straps of the two rows never overlap. Each channel has one
# metal3 track for each net it meets. Gates leave on metal2, drains and
# sources on metal4.
set terminals {}
set y 2.0

proc center {label} {
  findlabel $label
  set b [box values]
  return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

proc cut {x y layer} {
  paint_box $layer [expr {$x - 0.13}] [expr {$y - 0.12}] [expr {$x + 0.13}] [expr {$y + 0.12}]
}

# a vertical strap from y1 that ends on a track at y2, 0.15 past its cut
proc strap {layer x y1 y2 width} {
  set end [expr {$y2 > $y1 ? $y2 + 0.15 : $y2 - 0.15}]
  paint_box $layer [expr {$x - $width / 2.0}] [expr {min($y1, $end)}] [expr {$x + $width / 2.0}] [expr {max($y1, $end)}]
}

# Landing vias are long in y, so that each cut has its end cap on both
# metals and every landing meets the minimum metal area.
proc stack {x y layers} {
  foreach layer $layers {
    paint_box $layer [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
  }
}

# channel heights from the nets that each one carries
set needs [dict create 0n {VSS FOOT BIAS XA XB} 1n {VSS W1 W3}]
foreach {key devices} $rows {
  set channel [lindex $key 0][expr {[lindex $key 1] eq "up" ? "n" : "p"}]
  dict lappend needs $channel [expr {[lindex $devices 1] eq "pmos" ? "VDDC" : "VSS"}]
  foreach {name type w l gate drain source} $devices {
    dict lappend needs $channel $gate $drain $source
  }
}
dict for {channel nets} $needs {
  dict set height $channel [expr {1.6 + $track * [llength [lsort -unique $nets]]}]
}

set channel_base [dict create]
set width 0
foreach {key devices} $rows {
  lassign $key pair direction
  set channel $pair[expr {$direction eq "up" ? "n" : "p"}]
  set kind [lindex $devices 1]
  if {$direction eq "down"} {
    dict set channel_base $channel $y
    set y [expr {$y + [dict get $height $channel]}]
  }
  set row_bottom $y
  if {$direction eq "up" || $kind eq "nmos"} {
    set y [expr {$y + $tap_space + 0.6}]
  }

  set x $left
  set row_height 0
  set contacts [expr {$direction eq "up" ? "topc 1 botc 0" : "topc 0 botc 1"}]
  set sign [expr {$direction eq "up" ? 1 : -1}]
  foreach {name type w l gate drain source} $devices {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 {*}$contacts viagate 0
    select cell $name
    set b [box values]
    set x [expr {[lindex $b 2] + $gap}]
    set row_height [expr {max($row_height, [lindex $b 3] - $y)}]
    select top cell
    expand
    select clear

    # The gate contact keeps no via, since on narrow devices it would sit
    # too close to the drain and source vias. It leaves on metal1 first.
    lassign [center $name/G] tx ty
    set gy [expr {$ty + 0.5 * $sign}]
    paint_box metal1 [expr {$tx - 0.13}] [expr {min($ty, $gy) - 0.08}] [expr {$tx + 0.13}] [expr {max($ty, $gy) + 0.08}]
    stack $tx $gy {via1}
    lappend terminals [list $tx $gy $gate $channel gate]

    foreach label {D S} net [list $drain $source] {
      lassign [center $name/$label] tx ty
      paint_box metal1 [expr {$tx - 0.1}] [expr {min($ty, $ty - 0.4 * $sign) - 0.05}] [expr {$tx + 0.1}] [expr {max($ty, $ty - 0.4 * $sign) + 0.05}]
      stack $tx $ty {via2 via3}
      lappend terminals [list $tx $ty $net $channel diffusion]
    }
  }
  set right [expr {$x - $gap}]
  set width [expr {max($width, $right + 1.5)}]
  set y [expr {$row_bottom + $row_height + 0.6 + $tap_space + 0.6}]

  # substrate or well ties on the side away from the channel
  set tap_y [expr {$direction eq "up" ? $row_bottom : $y - 0.62}]
  if {$kind eq "pmos"} {
    paint_box nwell [expr {$left - 0.6}] [expr {$row_bottom - 0.3}] [expr {$right + 2.1}] [expr {$y + 0.3}]
    paint_box nsd $left $tap_y [expr {$right + 1.5}] [expr {$tap_y + 0.62}]
    paint_box nsc [expr {$left + 0.16}] [expr {$tap_y + 0.16}] [expr {$right + 1.34}] [expr {$tap_y + 0.46}]
    lappend terminals [list [expr {$right + 1.2}] [expr {$tap_y + 0.31}] VDDC $channel tap]
  } else {
    paint_box psd $left $tap_y [expr {$right + 1.5}] [expr {$tap_y + 0.62}]
    paint_box psc [expr {$left + 0.16}] [expr {$tap_y + 0.16}] [expr {$right + 1.34}] [expr {$tap_y + 0.46}]
    lappend terminals [list [expr {$right + 1.2}] [expr {$tap_y + 0.31}] VSS $channel tap]
  }
  if {$direction eq "up"} {
    dict set channel_base $channel $y
    set y [expr {$y + [dict get $height $channel]}]
  } else {
    set y [expr {$y + 3.0}]
  }
}

# ---------------------------------------------------------------------------
# Resistors and capacitors, left of the rows
# ---------------------------------------------------------------------------

# RBIAS, RA and RB side by side, centred on channel 0n where the input
# stage meets the latch, so that XA and XB stay short and alike
set resistor_y [expr {[dict get $channel_base 0n] + [dict get $height 0n] / 2.0 - 20.0}]
foreach {name bottom topnet} {RBIAS FOOT BIAS RA VSS XA RB VSS XB} index {0 1 2} {
  set rx [expr {1.0 + 3.2 * $index}]
  box values ${rx}um ${resistor_y}um ${rx}um ${resistor_y}um
  getcell rhigh_load child 0 0
  identify $name
  lappend terminals [list [expr {$rx + 1.5}] [expr {$resistor_y - 0.28}] $bottom 0n resistor]
  lappend terminals [list [expr {$rx + 0.5}] [expr {$resistor_y + 40.28}] $topnet 0n resistor]
}

# C1 on W1 and C2 on W3, left of the resistors beside channel 1n
foreach {name side net} {C1 6 W1 C2 4 W3} index {0 1} {
  set cx [expr {-22.0 + 11.0 * $index}]
  set cy [expr {[dict get $channel_base 1n] + [dict get $height 1n] / 2.0 - $side / 2.0}]
  box values ${cx}um ${cy}um ${cx}um ${cy}um
  magic::gencell sg13g2::cap_cmim $name w $side l $side guard 0
  select cell $name
  set b [box values]
  select clear
  set mx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
  set my [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
  # top plate: TopMetal1 over the plate, down through TopVia1 beside it
  set ex [expr {[lindex $b 2] + 1.2}]
  paint_box metal6 [expr {$mx - 1.0}] [expr {$my - 1.0}] [expr {$ex + 0.8}] [expr {$my + 1.0}]
  paint_box via5 [expr {$ex - 0.6}] [expr {$my - 0.6}] [expr {$ex + 0.6}] [expr {$my + 0.6}]
  stack $ex $my {via4}
  lappend terminals [list $ex $my $net 1n capacitor]
  # bottom plate on Metal5, reached at its lower edge
  set bx [expr {$mx}]
  set by [expr {[lindex $b 1] + 0.2}]
  stack $bx $by {via4}
  lappend terminals [list $bx $by VSS 1n capacitor]
}

# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------

set tracks [dict create]
foreach terminal $terminals {
  lassign $terminal tx ty net channel kind
  if {![dict exists $tracks $channel $net]} {
    set count [llength [dict keys [expr {[dict exists $tracks $channel] ? [dict get $tracks $channel] : {}}]]]
    dict set tracks $channel $net [expr {[dict get $channel_base $channel] + 0.8 + $track * $count}]
  }
}

# A net on both channels of a pair is bridged on metal4 from one of its own
# drain or source straps, where no strap of the facing row is in the way.
set bridges [dict create]
dict for {channel nets} $tracks {
  if {![string match *n $channel]} continue
  set facing [string map {n p} $channel]
  if {![dict exists $tracks $facing]} continue
  dict for {net low} $nets {
    if {![dict exists $tracks $facing $net]} continue
    set high [dict get $tracks $facing $net]
    foreach terminal $terminals {
      lassign $terminal tx ty tnet tchannel kind
      if {$tnet ne $net || $kind ne "diffusion" || ($tchannel ne $channel && $tchannel ne $facing)} continue
      set clear 1
      foreach other $terminals {
        lassign $other ox oy onet ochannel okind
        if {$okind ni {diffusion tap} || abs($ox - $tx) >= 0.6 || $other eq $terminal} continue
        set oy [dict get $tracks $ochannel $onet]
        if {($ochannel eq $facing && $tchannel eq $channel && $oy < $high + 0.4) ||
            ($ochannel eq $channel && $tchannel eq $facing && $oy > $low - 0.4)} {
          set clear 0
        }
      }
      if {$clear} {
        dict set bridges $channel,$net $tx
        break
      }
    }
  }
}

set spine [expr {$width + 2.0}]
set spans [dict create]
dict for {channel nets} $tracks {
  dict for {net ty} $nets {
    set facing [string map {p n} $channel]
    if {[string match *p $channel] && [dict exists $bridges $facing,$net]} continue
    dict lappend spans $net $ty
  }
}
set spines [dict create]
dict for {net ys} $spans {
  if {[llength $ys] > 1} {
    dict set spines $net $ys
  }
}

# ---------------------------------------------------------------------------
# Terminal straps
# ---------------------------------------------------------------------------

set reach [dict create]
foreach terminal $terminals {
  lassign $terminal tx ty net channel kind
  set track_y [dict get $tracks $channel $net]
  dict lappend reach $channel,$net $tx
  switch $kind {
    gate {
      strap metal2 $tx $ty $track_y 0.2
      cut $tx $track_y via2
    }
    diffusion {
      stack $tx $ty {via2 via3}
      strap metal4 $tx $ty $track_y 0.24
      cut $tx $track_y via3
    }
    resistor {
      stack $tx $ty {via1}
      strap metal2 $tx $ty $track_y 0.2
      cut $tx $track_y via2
    }
    tap {
      stack $tx $ty {via1 via2 via3}
      strap metal4 $tx $ty $track_y 0.24
      cut $tx $track_y via3
    }
    capacitor {
      strap metal4 $tx $ty $track_y 0.24
      cut $tx $track_y via3
    }
  }
}

dict for {key bx} $bridges {
  lassign [split $key ,] channel net
  set facing [string map {n p} $channel]
  set low [dict get $tracks $channel $net]
  set high [dict get $tracks $facing $net]
  paint_box metal4 [expr {$bx - 0.12}] [expr {$low - 0.2}] [expr {$bx + 0.12}] [expr {$high + 0.2}]
  cut $bx $low via3
  cut $bx $high via3
  dict lappend reach $channel,$net $bx
  dict lappend reach $facing,$net $bx
}

# tracks, then one metal4 spine for each net that spans pairs
dict for {key xs} $reach {
  lassign [split $key ,] channel net
  set track_y [dict get $tracks $channel $net]
  set x1 [tcl::mathfunc::min {*}$xs]
  set x2 [tcl::mathfunc::max {*}$xs]
  if {[dict exists $spines $net] && [lsearch [dict get $spines $net] $track_y] >= 0} {
    set x2 [expr {$spine + 0.8 * [lsearch [dict keys $spines] $net]}]
  }
  paint_box metal3 [expr {$x1 - 0.3}] [expr {$track_y - 0.12}] [expr {$x2 + 0.3}] [expr {$track_y + 0.12}]
}
dict for {net ys} $spines {
  set sx [expr {$spine + 0.8 * [lsearch [dict keys $spines] $net]}]
  paint_box metal4 [expr {$sx - 0.12}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + 0.12}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
  foreach ty $ys {
    cut $sx $ty via3
  }
}

# ---------------------------------------------------------------------------
# Ports on their metal3 tracks
# ---------------------------------------------------------------------------

set order 0
foreach port {INP INN STROBE RESET EARLY DONE VDDC VSS} {
  foreach channel [lsort [dict keys $tracks]] {
    if {[dict exists $tracks $channel $port]} break
  }
  set ty [dict get $tracks $channel $port]
  set px [tcl::mathfunc::min {*}[dict get $reach $channel,$port]]
  box values [expr {$px - 0.1}]um [expr {$ty - 0.1}]um [expr {$px + 0.1}]um [expr {$ty + 0.1}]um
  label $port c metal3
  port make [incr order]
}

select top cell
gds write $build/comparator.gds
quit -noprompt
