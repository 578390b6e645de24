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
# Mirror halves
# ---------------------------------------------------------------------------

# The two sides of every stage are drawn as mirror images about one centre
# line, since any difference in their wiring load reads as input offset.
set twins {
  INP INN  XA XB  OA OB  DA DB  HA HB  SETA SETB  SA1 SB1  SA2 SB2
  QA QB  QAB QBB  QA1 QB1  QAB1 QBB1  EARLY LATE
}
set swap [dict create]
foreach {a b} $twins {
  dict set swap $a $b
  dict set swap $b $a
}

set twin_devices {
  DUMMYa DUMMYb  MBIASa MBIASb  MINPa MINNd  MINNa MINPd  MINNb MINPc
  MINPb MINNc  M12a M12b  M13 M14  M15 M16  M24 M26  M30 M36  M31 M37
  M32 M38  M17 M18  M19 M20  M21 M22  M23 M25  M27 M33  M28 M34  M29 M35
  M41 M49  M42 M50  M45 M53  M46 M54  M56 M58  M39 M47  M40 M48  M43 M51
  M44 M52  M55 M57
}

# nets that belong to the timing chain alone, kept apart from both sides
set chain_nets {STROBE FOOT W1 W3}

# The latch inputs take their gates from below, straight off the XA and XB
# tracks of channel 0n, which saves those nets a spine and a second track.
set gates_below {M13 0n M14 0n}

proc flip {net} {
  global swap
  expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}
}

# The mirror of a left half, in placing order. Drain and source change
# places so that every strap lands at the mirror of its partner's.
proc mirrored {devices} {
  global twin_devices
  set out {}
  foreach {name type w l gate drain source} $devices {
    set out [linsert $out 0 [dict get $twin_devices $name] $type $w $l \
      [flip $gate] [flip $source] [flip $drain]]
  }
  return $out
}

# ---------------------------------------------------------------------------
# Rows: pair, strap direction, then the left end, the left half, the
# centre and the right end, each as name, type, finger width, length,
# gate, drain and source
# ---------------------------------------------------------------------------

# The input pair runs ABBA BAAB, which is common-centroid and its own
# mirror. The timing chain sits at the two ends of the latch rows, next to
# the detectors that CLOSED gates, so that LATCH_CLOCK and CLOSED stay in
# one pair of channels.
set rows {
  {0 up} {} {
    DUMMYa pmos 4 0.5 VDDC VDDC VDDC
    MBIASa pmos 4 0.5 BIAS BIAS VDDC
    MINPa pmos 4 0.5 BIAS XA INP
    MINNa pmos 4 0.5 BIAS XB INN
    MINNb pmos 4 0.5 BIAS XB INN
    MINPb pmos 4 0.5 BIAS XA INP
  } {} {}
  {1 up} {
    MFOOT nmos 2 0.13 STROBE FOOT VSS
    M5 nmos 0.3 1.5 STROBE W1 VSS
    M7 nmos 1 0.13 W1 LATCH_CLOCK VSS
  } {
    M32 nmos 0.3 0.13 CLOSED SETA VSS
    M31 nmos 0.3 0.13 HB SETA VSS
    M30 nmos 0.5 0.13 OA SETA VSS
    M24 nmos 0.3 1 OA HA VSS
    M15 nmos 2 0.3 OB OA DA
    M13 nmos 2 0.5 XA DA TAIL
    M12a nmos 1 0.13 LATCH_CLOCK TAIL VSS
  } {} {
    M9 nmos 0.3 1.5 LATCH_CLOCK W3 VSS
    M11 nmos 0.3 0.13 W3 CLOSED VSS
  }
  {1 down} {
    M4 pmos 0.6 1.5 STROBE W1 VDDC
    M6 pmos 2 0.13 W1 LATCH_CLOCK VDDC
  } {
    M29 pmos 1 0.13 CLOSED SETA SA2
    M28 pmos 1 0.13 HB SA2 SA1
    M27 pmos 1 0.13 OA SA1 VDDC
    M23 pmos 1 0.13 OA HA VDDC
    M21 pmos 0.5 0.13 LATCH_CLOCK DA VDDC
    M19 pmos 0.5 0.13 LATCH_CLOCK OA VDDC
    M17 pmos 2 0.3 OB OA VDDC
  } {} {
    M8 pmos 0.6 1.5 LATCH_CLOCK W3 VDDC
    M10 pmos 0.6 0.13 W3 CLOSED VDDC
  }
  {2 up} {} {
    M45 nmos 0.3 0.13 SETA QAB VSS
    M46 nmos 0.3 0.13 QA QAB VSS
    M42 nmos 0.3 0.13 QAB QA VSS
    M41 nmos 0.3 0.13 RESET QA VSS
    M56 nmos 0.5 0.13 QAB EARLY VSS
  } {
    M61 nmos 1 0.13 QAB DONE DN1
    M62 nmos 1 0.13 QBB DN1 VSS
  } {}
  {2 down} {} {
    M43 pmos 0.6 0.13 SETA QAB1 VDDC
    M44 pmos 0.6 0.13 QA QAB QAB1
    M40 pmos 0.6 0.13 QAB QA QA1
    M39 pmos 0.6 0.13 RESET QA1 VDDC
    M55 pmos 1 0.13 QAB EARLY VDDC
  } {
    M59 pmos 1 0.13 QAB DONE VDDC
    M60 pmos 1 0.13 QBB VDDC DONE
  } {}
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

set centre    40.0
set gap       1.2
set track     0.6
set tap_space 1.4

# Each terminal becomes {x y net channel kind}. An n row sends every strap
# up and the p row above it sends every strap down, into two channels that
# touch, so the straps of the two rows never overlap. Gates leave on
# metal2, drains and sources on metal4, and every net runs on metal3
# tracks.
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

proc mirror_x {x} {
  global centre
  expr {2.0 * $centre - $x}
}

# Channel heights allow one track a net and two shields, since the
# tracks are only laid out once every terminal is known.
set needs [dict create 0n {VSS FOOT BIAS XA XB}]
set row_list {}
foreach {key left half middle right} $rows {
  set devices [concat $left $half $middle [mirrored $half] $right]
  lappend row_list $key $devices [expr {[llength $left] / 7}] [expr {[llength $right] / 7}]
  set channel [lindex $key 0][expr {[lindex $key 1] eq "up" ? "n" : "p"}]
  dict lappend needs $channel [expr {[lindex $devices 1] eq "pmos" ? "VDDC" : "VSS"}]
  foreach {name type w l gate drain source} $devices {
    dict lappend needs $channel $gate $drain $source
  }
}
dict for {channel nets} $needs {
  dict set height $channel [expr {1.6 + $track * ([llength [lsort -unique $nets]] + 2)}]
}

set channel_base [dict create]
set gaps [dict create]
set half_width 0
foreach {key devices left_count right_count} $row_list {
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

  # place left to right, then shift the row so that its mirrored core is
  # centred on the centre line
  set x 0
  set row_height 0
  set names {}
  set edges {}
  set contacts [expr {$direction eq "up" ? "topc 1 botc 0" : "topc 0 botc 1"}]
  foreach {name type w l gate drain source} $devices {
    box values ${x}um ${y}um ${x}um ${y}um
    set gate_contacts [expr {[dict exists $gates_below $name] ? "topc 0 botc 1" : $contacts}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 {*}$gate_contacts viagate 0
    select cell $name
    set b [box values]
    lappend names $name
    lappend edges [lindex $b 0] [lindex $b 2]
    set x [expr {[lindex $b 2] + $gap}]
    set row_height [expr {max($row_height, [lindex $b 3] - $y)}]
  }
  set count [llength $names]
  set core_left [lindex $edges [expr {2 * $left_count}]]
  set core_right [lindex $edges [expr {2 * ($count - $right_count) - 1}]]
  set shift [expr {round(100.0 * ($centre - ($core_left + $core_right) / 2.0)) / 100.0}]
  foreach name $names {
    select cell $name
    if {$shift >= 0} {
      move e ${shift}um
    } else {
      move w [expr {-$shift}]um
    }
  }
  set left [expr {[lindex $edges 0] + $shift}]
  set right [expr {[lindex $edges end] + $shift}]
  foreach {x1 x2} [lrange $edges 1 end-1] {
    dict lappend gaps $pair [expr {($x1 + $x2) / 2.0 + $shift}]
  }
  select top cell
  expand
  select clear

  set sign [expr {$direction eq "up" ? 1 : -1}]
  foreach {name type w l gate drain source} $devices {
    # The gate contact keeps no via, since on narrow devices it would sit
    # too close to the drain and source vias. It leaves on metal1 first.
    lassign [center $name/G] tx ty
    set gate_sign $sign
    set gate_channel $channel
    if {[dict exists $gates_below $name]} {
      set gate_sign [expr {-$sign}]
      set gate_channel [dict get $gates_below $name]
    }
    set gy [expr {$ty + 0.5 * $gate_sign}]
    paint_box metal1 [expr {$tx - 0.13}] [expr {min($ty, $gy) - 0.08}] [expr {$tx + 0.13}] [expr {max($ty, $gy) + 0.08}]
    stack $tx $gy {via1}
    lappend terminals [list $tx $gy $gate $gate_channel gate]

    foreach label {D S} net [list $drain $source] {
      lassign [center $name/$label] tx ty
      paint_box metal1 [expr {$tx - 0.1}] [expr {min($ty, $ty - 0.4 * $sign) - 0.05}] [expr {$tx + 0.1}] [expr {max($ty, $ty - 0.4 * $sign) + 0.05}]
      stack $tx $ty {via2 via3}
      lappend terminals [list $tx $ty $net $channel diffusion]
    }
  }
  set half_width [expr {max($half_width, $centre - $left, $right - $centre)}]
  if {$pair == 0} {
    set input_half [expr {max($centre - $left, $right - $centre) + 1.5}]
  }
  set y [expr {$row_bottom + $row_height + 0.6 + $tap_space + 0.6}]

  # substrate or well ties on the side away from the channel, one strap
  # at each end
  set tap_y [expr {$direction eq "up" ? $row_bottom : $y - 0.62}]
  set tap_left [expr {$left - 1.5}]
  set tap_right [expr {$right + 1.5}]
  if {$kind eq "pmos"} {
    paint_box nwell [expr {$tap_left - 0.6}] [expr {$row_bottom - 0.3}] [expr {$tap_right + 0.6}] [expr {$y + 0.3}]
    set implant nsd
    set contact nsc
    set supply VDDC
  } else {
    set implant psd
    set contact psc
    set supply VSS
  }
  paint_box $implant $tap_left $tap_y $tap_right [expr {$tap_y + 0.62}]
  paint_box $contact [expr {$tap_left + 0.16}] [expr {$tap_y + 0.16}] [expr {$tap_right - 0.16}] [expr {$tap_y + 0.46}]
  foreach tx [list [expr {$tap_left + 0.3}] [expr {$tap_right - 0.3}]] {
    lappend terminals [list $tx [expr {$tap_y + 0.31}] $supply $channel tap]
  }
  if {$direction eq "up"} {
    dict set channel_base $channel $y
    set y [expr {$y + [dict get $height $channel]}]
  } else {
    set y [expr {$y + 3.0}]
  }
}

# spine columns outside the rows, the same distance out on both sides
set spine_start [expr {$half_width + 3.0}]
set spine_pitch 1.2
set spine_columns 5
set outside [expr {$spine_start + $spine_pitch * $spine_columns + 1.0}]

# ---------------------------------------------------------------------------
# Resistors beside the input row, capacitors outside the spines
# ---------------------------------------------------------------------------

# RA and RB at mirrored places beside the input row, RBIAS outside the
# spines, where the climb of FOOT crosses no track of XA. They hang below
# the row with their upper ends at channel 0n, so that XA, XB and BIAS
# stay short, and their lower ends climb to it on metal2.
set resistor_y [expr {[dict get $channel_base 0n] + 0.3 - 40.43}]
set resistor_x [expr {$centre - $input_half - 2.0 - 2.0}]
foreach {name bottom topnet rx} [list \
    RA VSS XA $resistor_x \
    RB VSS XB [expr {[mirror_x $resistor_x] - 2.0}] \
    RBIAS FOOT BIAS [expr {$centre - $outside - 2.0}]] {
  box values ${rx}um ${resistor_y}um ${rx}um ${resistor_y}um
  getcell rhigh_load child 0 0
  identify $name
  set bottom_x [expr {$rx < $centre ? $rx + 1.5 : $rx + 0.5}]
  set top_x [expr {$rx < $centre ? $rx + 0.5 : $rx + 1.5}]
  lappend terminals [list $bottom_x [expr {$resistor_y - 0.28}] $bottom 0n resistor]
  lappend terminals [list $top_x [expr {$resistor_y + 40.28}] $topnet 0n resistor]
}

# C1 on W1 and C2 on W3 just outside the spines, beside channel 1n at the
# ends that hold their parts of the chain
foreach {name side net direction} {C1 6 W1 -1 C2 4.5 W3 1} {
  set cy [expr {[dict get $channel_base 1n] + [dict get $height 1n] / 2.0 - $side / 2.0}]
  set cx [expr {$direction < 0 ? $centre - $outside - ($side + 1.2) - 2.4 : $centre + $outside + 2.4}]
  box values ${cx}um ${cy}um ${cx}um ${cy}um
  magic::gencell sg13g2::cap_cmim $name w $side l $side guard 0
  select cell $name
  set b [box values]
  select clear
  set mx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
  set my [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
  # top plate: TopMetal1 over the plate, down through TopVia1 beside it
  set ex [expr {$direction < 0 ? [lindex $b 2] + 1.2 : [lindex $b 0] - 1.2}]
  paint_box metal6 [expr {min($mx, $ex) - 1.0}] [expr {$my - 1.0}] [expr {max($mx, $ex) + 1.0}] [expr {$my + 1.0}]
  paint_box via5 [expr {$ex - 0.6}] [expr {$my - 0.6}] [expr {$ex + 0.6}] [expr {$my + 0.6}]
  stack $ex $my {via4}
  lappend terminals [list $ex $my $net 1n capacitor]
  # bottom plate on Metal5, reached at its lower edge
  set bx $mx
  set by [expr {[lindex $b 1] + 0.2}]
  stack $bx $by {via4}
  lappend terminals [list $bx $by VSS 1n capacitor]
}

# ---------------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------------

proc pair_of {channel} {
  string index $channel 0
}

# terminal places of each net in each channel
set places [dict create]
foreach terminal $terminals {
  lassign $terminal tx ty net channel kind
  set xs [expr {[dict exists $places $channel $net] ? [dict get $places $channel $net] : {}}]
  dict set places $channel $net [linsert $xs end $tx]
}

proc side_of {net} {
  global swap twins chain_nets places centre
  if {$net in {VDDC VSS} || ![dict exists $swap $net] && $net ni $chain_nets} {
    return both
  }
  if {[dict exists $swap $net]} {
    return [expr {[lsearch $twins $net] % 2 == 0 ? "left" : "right"}]
  }
  set xs {}
  dict for {channel nets} $places {
    if {[dict exists $nets $net]} {
      lappend xs {*}[dict get $nets $net]
    }
  }
  expr {[tcl::mathop::+ {*}$xs] / [llength $xs] < $centre ? "left" : "right"}
}

# Each channel is laid out as its supplies, then the twin nets that cross
# the centre line nested as A3 A2 A1 B1 B2 B3, so that each sees the
# mirror of its twin's neighbours, then a shield, then the nets that are
# their own mirror and the twins that share one track, then a shield and
# the timing chain. The first shield repeats the supply on the far side of
# the nested group.
set tracks [dict create]
set nested [dict create]
dict for {channel nets} $places {
  set supplies {}
  set crossing {}
  set shared {}
  set chain {}
  foreach net [lsort [dict keys $nets]] {
    set xs [dict get $nets $net]
    if {$net in {VDDC VSS}} {
      lappend supplies $net
    } elseif {$net in $chain_nets} {
      lappend chain $net
    } elseif {[dict exists $swap $net]} {
      if {[side_of $net] ne "left"} continue
      set twin [dict get $swap $net]
      set reach [concat $xs [lmap x [dict get $nets $twin] {mirror_x $x}]]
      if {[tcl::mathfunc::max {*}$reach] < $centre - 0.5} {
        lappend shared [list $net $twin]
      } else {
        lappend crossing $net
      }
    } else {
      lappend shared [list $net]
    }
  }
  set supply [expr {[string match *p $channel] ? "VDDC" : "VSS"}]
  set order {}
  set supplies [lsort -decreasing $supplies]
  foreach net $supplies {
    lappend order [list $net]
  }
  if {[llength $crossing]} {
    foreach net [lreverse $crossing] {
      lappend order [list $net]
    }
    foreach net $crossing {
      lappend order [list [dict get $swap $net]]
    }
    lappend order [list shield:[lindex $supplies end]]
    dict set nested $channel [concat $crossing [lmap net $crossing {dict get $swap $net}]]
  }
  lappend order {*}$shared
  if {[llength $chain]} {
    lappend order [list chain_shield:$supply] {*}[lmap net $chain {list $net}]
  }

  set index 0
  foreach slot $order {
    set offset [expr {0.8 + $track * $index}]
    if {[string match *n $channel]} {
      set ty [expr {[dict get $channel_base $channel] + $offset}]
    } else {
      set ty [expr {[dict get $channel_base $channel] + [dict get $height $channel] - $offset}]
    }
    foreach net $slot {
      dict set tracks $channel $net $ty
    }
    incr index
  }
}

# A strap of a crossing twin runs on past its own track to the far side of
# the nested group, so that the straps of both twins are alike in length
# and cross the same tracks.
proc strap_end {channel net ty track_y} {
  global nested tracks
  if {![dict exists $nested $channel] || $net ni [dict get $nested $channel]} {
    return $track_y
  }
  set ys [lmap other [dict get $nested $channel] {dict get $tracks $channel $other}]
  expr {$ty < $track_y ? max($track_y, [tcl::mathfunc::max {*}$ys]) : min($track_y, [tcl::mathfunc::min {*}$ys])}
}

# A net on both channels of a pair is bridged on metal4 across them, from
# one of its own straps or from a free place on its tracks, where no other
# metal4 is within reach. Twins and shared nets take mirrored bridges.
set bridges [dict create]

proc bridge_clear {x channel facing net skip} {
  global terminals tracks bridges
  set low [dict get $tracks $channel $net]
  set high [dict get $tracks $facing $net]
  foreach other $terminals {
    lassign $other ox oy onet ochannel okind
    if {$okind ni {diffusion tap capacitor} || abs($ox - $x) >= 0.6 || $other eq $skip} continue
    if {$ochannel ni [list $channel $facing]} continue
    if {$skip ne "" && [lindex $skip 3] eq $ochannel && abs($ox - $x) >= 0.45} continue
    set end [strap_end $ochannel $onet $oy [dict get $tracks $ochannel $onet]]
    if {($ochannel eq $channel && $end > $low - 0.4) || ($ochannel eq $facing && $end < $high + 0.4)} {
      return 0
    }
  }
  dict for {key xs} $bridges {
    if {[lindex [split $key ,] 0] ne $channel} continue
    foreach bx $xs {
      if {abs($bx - $x) < 0.6} {
        return 0
      }
    }
  }
  return 1
}

# places a bridge may take, each as {x terminal}, own drains and sources
# first
proc bridge_places {channel facing net} {
  global terminals swap gaps
  set own {}
  set others {}
  set twin [expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}]
  foreach terminal $terminals {
    lassign $terminal tx ty tnet tchannel kind
    if {$tchannel ni [list $channel $facing]} continue
    if {$tnet eq $net && $kind eq "diffusion"} {
      lappend own [list $tx $terminal]
    } elseif {$tnet eq $net} {
      lappend others [list $tx {}]
    }
    if {$tnet eq $twin} {
      lappend others [list [mirror_x $tx] {}]
    }
  }
  set xs [lmap place [concat $own $others] {lindex $place 0}]
  set middle [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
  set spaces {}
  foreach x [dict get $gaps [pair_of $channel]] {
    lappend spaces [list [expr {abs($x - $middle)}] $x]
  }
  foreach space [lsort -real -index 0 $spaces] {
    lappend others [list [lindex $space 1] {}]
  }
  concat $own $others
}

proc own_terminal {x channel facing net} {
  global terminals
  foreach terminal $terminals {
    lassign $terminal tx ty tnet tchannel kind
    if {$tnet eq $net && $kind eq "diffusion" && $tchannel in [list $channel $facing] && abs($tx - $x) < 0.02} {
      return $terminal
    }
  }
  return {}
}

dict for {channel nets} $tracks {
  if {![string match *n $channel]} continue
  set facing [string map {n p} $channel]
  if {![dict exists $tracks $facing]} continue
  dict for {net low} $nets {
    if {![dict exists $tracks $facing $net] || [string match *:* $net] || $net in {VDDC VSS}} continue
    set side [side_of $net]
    if {$side eq "right" && [dict exists $swap $net]} continue
    set twin [expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}]
    foreach place [bridge_places $channel $facing $net] {
      lassign $place x terminal
      if {![bridge_clear $x $channel $facing $net $terminal]} continue
      if {$net in $chain_nets} {
        dict set bridges $channel,$net [list $x]
        break
      }
      set mirror [mirror_x $x]
      if {abs($mirror - $x) < 0.02} {
        dict set bridges $channel,$net [list $x]
        break
      }
      dict set bridges $channel,$net [list $x]
      if {![bridge_clear $mirror $channel $facing $twin [own_terminal $mirror $channel $facing $twin]]} {
        dict unset bridges $channel,$net
        continue
      }
      dict lappend bridges $channel,$twin $mirror
      break
    }
  }
}

# Nets on two pairs of rows, or left without a bridge, climb a metal4
# spine: twins on their own side, shared nets on both.
set spans [dict create]
dict for {channel nets} $tracks {
  dict for {net ty} $nets {
    if {[string match *:* $net]} continue
    set facing [string map {p n} $channel]
    if {[string match *p $channel] && [dict exists $bridges $facing,$net]} continue
    dict lappend spans $net $ty
  }
}
set spines [dict create]
set column [dict create left 0 right 0]
set spine_order {}
foreach net [dict keys $spans] {
  if {[llength [dict get $spans $net]] < 2} continue
  if {$net in {XA XB}} {
    set rank 0
  } elseif {[dict exists $swap $net]} {
    set rank 1
  } elseif {$net in $chain_nets} {
    set rank 4
  } elseif {$net in {VDDC VSS}} {
    set rank 3
  } else {
    set rank 2
  }
  lappend spine_order [list $rank $net]
}
foreach entry [lsort -index 0 -integer [lsort -index 1 $spine_order]] {
  set net [lindex $entry 1]
  set side [side_of $net]
  if {[dict exists $swap $net] && $side eq "right"} continue
  set index [expr {max([dict get $column left], [dict get $column right])}]
  if {$side eq "both"} {
    set xs [list [expr {$centre - $spine_start - $spine_pitch * $index}] [expr {$centre + $spine_start + $spine_pitch * $index}]]
    dict set column left [expr {$index + 1}]
    dict set column right [expr {$index + 1}]
  } elseif {[dict exists $swap $net]} {
    dict set spines [dict get $swap $net] [list [expr {$centre + $spine_start + $spine_pitch * $index}]]
    set xs [list [expr {$centre - $spine_start - $spine_pitch * $index}]]
    dict set column left [expr {$index + 1}]
    dict set column right [expr {$index + 1}]
  } else {
    set index [dict get $column $side]
    set sign [expr {$side eq "left" ? -1 : 1}]
    set xs [list [expr {$centre + $sign * ($spine_start + $spine_pitch * $index)}]]
    dict set column $side [expr {$index + 1}]
  }
  dict set spines $net $xs
}
if {[dict get $column left] > $spine_columns || [dict get $column right] > $spine_columns} {
  error "more spines than columns"
}

# ---------------------------------------------------------------------------
# Terminal straps
# ---------------------------------------------------------------------------

set reach [dict create]
foreach terminal $terminals {
  lassign $terminal tx ty net channel kind
  set track_y [dict get $tracks $channel $net]
  set end_y [strap_end $channel $net $ty $track_y]
  dict lappend reach $channel,$net $tx
  switch $kind {
    gate {
      strap metal2 $tx $ty $end_y 0.2
      cut $tx $track_y via2
    }
    diffusion {
      stack $tx $ty {via2 via3}
      strap metal4 $tx $ty $end_y 0.24
      cut $tx $track_y via3
    }
    resistor {
      stack $tx $ty {via1}
      strap metal2 $tx $ty $end_y 0.2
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

dict for {key xs} $bridges {
  lassign [split $key ,] channel net
  set facing [string map {n p} $channel]
  set low [dict get $tracks $channel $net]
  set high [dict get $tracks $facing $net]
  foreach bx $xs {
    paint_box metal4 [expr {$bx - 0.12}] [expr {$low - 0.2}] [expr {$bx + 0.12}] [expr {$high + 0.2}]
    cut $bx $low via3
    cut $bx $high via3
    dict lappend reach $channel,$net $bx
    dict lappend reach $facing,$net $bx
  }
}

dict for {net xs} $spines {
  set ys [dict get $spans $net]
  foreach sx $xs {
    paint_box metal4 [expr {$sx - 0.12}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + 0.12}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach ty $ys {
      cut $sx $ty via3
    }
  }
  dict for {channel nets} $tracks {
    if {[dict exists $nets $net] && [lsearch $ys [dict get $nets $net]] >= 0} {
      dict lappend reach $channel,$net {*}$xs
    }
  }
}

# Track ends are made mirror images: a shared net reaches as far on both
# sides, and each twin as far as the mirror of the other.
set extent [dict create]
set final [dict create]
dict for {key xs} $reach {
  dict set extent $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
dict for {key span} $extent {
  lassign [split $key ,] channel net
  lassign $span x1 x2
  if {[dict exists $swap $net]} {
    lassign [dict get $extent $channel,[dict get $swap $net]] y1 y2
    set x1 [expr {min($x1, [mirror_x $y2])}]
    set x2 [expr {max($x2, [mirror_x $y1])}]
  } elseif {$net ni $chain_nets} {
    set x1 [expr {min($x1, [mirror_x $x2])}]
    set x2 [expr {max($x2, [mirror_x $x1])}]
  }
  dict set final $key [list $x1 $x2]
}

# Shields run as far as the supply track of their channel and join its
# spines at both ends.
dict for {channel nets} $tracks {
  dict for {net ty} $nets {
    if {![string match *:* $net]} continue
    set supply [lindex [split $net :] 1]
    lassign [dict get $final $channel,$supply] x1 x2
    set spine_x [dict get $spines $supply]
    set x1 [expr {min($x1, [tcl::mathfunc::min {*}$spine_x])}]
    set x2 [expr {max($x2, [tcl::mathfunc::max {*}$spine_x])}]
    dict set final $channel,$net [list $x1 $x2]
    foreach sx $spine_x {
      cut $sx $ty via3
    }
  }
}

# metal3 tracks, with a guard against twins that would meet on one track
dict for {key span} $final {
  lassign [split $key ,] channel net
  lassign $span x1 x2
  set ty [dict get $tracks $channel $net]
  if {[dict exists $swap $net] && [side_of $net] eq "left" && [dict get $tracks $channel [dict get $swap $net]] == $ty && $x2 > $centre - 0.5} {
    error "twins $net overlap on one track in $channel"
  }
  paint_box metal3 [expr {$x1 - 0.3}] [expr {$ty - 0.12}] [expr {$x2 + 0.3}] [expr {$ty + 0.12}]
}
# supply spines run on over the shields
foreach supply {VDDC VSS} {
  set ys [dict get $spans $supply]
  dict for {channel nets} $tracks {
    dict for {net ty} $nets {
      if {$net in [list shield:$supply chain_shield:$supply]} {
        lappend ys $ty
      }
    }
  }
  foreach sx [dict get $spines $supply] {
    paint_box metal4 [expr {$sx - 0.12}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$sx + 0.12}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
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
