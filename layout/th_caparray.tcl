# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/th_caparray.tcl
# Side p is drawn in the left half, and side n is the same drawing mirrored about x = $center.
# Lengths are in um.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set sizes [exec python3 scripts/caparray_sizes.py --tcl]
foreach {name value} $sizes { set $name $value }

# array grid
set unit_w $UNIT_WIDTH
set unit_l $UNIT_LENGTH
set column_pitch 11.6
set row_pitch 11.72
set column_x0 7.6
set trim_y 35.0
set row_y0 [expr {$trim_y + $row_pitch}]
set ring_y [expr {$row_y0 + 6 * $row_pitch}]
set center 64.9

# switch bank
set tile_pitch 3.8
set tile_x0 7.0
set tile_top [expr {$trim_y - 8.8}]
set gate_top [expr {$tile_top - 17.5}]

# capm to unrelated metal3 is at least 1.34 um, so tracks sit 1.14 um off a plate
set track_gap 1.14
set track_w 0.5

set side p

proc mirror_x {x} {
  global side center
  if {$side eq "n"} { return [expr {2 * $center - $x}] }
  return $x
}

proc rect {layer x1 y1 x2 y2} {
  set a [mirror_x $x1]
  set b [mirror_x $x2]
  if {$a > $b} { lassign [list $b $a] a b }
  box ${a}um ${y1}um ${b}um ${y2}um
  paint $layer
}

proc tag {text layer x1 y1 x2 y2} {
  set a [mirror_x $x1]
  set b [mirror_x $x2]
  if {$a > $b} { lassign [list $b $a] a b }
  box ${a}um ${y1}um ${b}um ${y2}um
  label $text c $layer
  port make
}

# a via with the metals around it grown to the kit's enclosures, the lower one along dir
proc via {kind x1 y1 x2 y2 {dir y}} {
  array set metals {via1 {metal1 metal2 0.04 0.04} via2 {metal2 metal3 0.05 0.03} via3 {metal3 metal4 0.03 0.01}}
  lassign $metals($kind) low high grow_low grow_high
  if {$dir eq "x"} {
    rect $low [expr {$x1 - $grow_low}] $y1 [expr {$x2 + $grow_low}] $y2
  } else {
    rect $low $x1 [expr {$y1 - $grow_low}] $x2 [expr {$y2 + $grow_low}]
  }
  if {$kind eq "via1"} {
    rect $high $x1 [expr {$y1 - $grow_high}] $x2 [expr {$y2 + $grow_high}]
  } else {
    rect $high [expr {$x1 - $grow_high}] [expr {$y1 - $grow_high}] [expr {$x2 + $grow_high}] [expr {$y2 + $grow_high}]
  }
  rect $kind $x1 $y1 $x2 $y2
}

# a MIM unit with its bottom plate 0.2 um beyond capm and its top plate on metal4
# Magic counts metal4 over the bottom plate as wiring on top of the MIM device, although capm shields
# it, so a signal unit takes its top plate through a strip of contact width down the middle.
proc mim {x y w l {contact 0}} {
  rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
  rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
  if {$contact > 0} {
    set left [expr {$x + ($w - $contact) / 2.0}]
    set right [expr {$left + $contact}]
  } else {
    set left [expr {$x + 0.2}]
    set right [expr {$x + $w - 0.2}]
  }
  rect mimcapcontact $left [expr {$y + 0.2}] $right [expr {$y + $l - 0.2}]
  rect metal4 [expr {$left - 0.005}] [expr {$y + 0.195}] [expr {$right + 0.005}] [expr {$y + $l - 0.195}]
}

# a dummy unit, its top plate tied to the ring through a via3 above or below
proc dummy {x y w l direction} {
  mim $x $y $w $l
  set middle [expr {$x + $w / 2.0}]
  if {$direction eq "up"} {
    rect metal4 [expr {$middle - 0.3}] [expr {$y + $l - 0.2}] [expr {$middle + 0.3}] [expr {$y + $l + 1.3}]
    via via3 [expr {$middle - 0.2}] [expr {$y + $l + 0.6}] [expr {$middle + 0.2}] [expr {$y + $l + 1.0}]
  } else {
    rect metal4 [expr {$middle - 0.3}] [expr {$y - 0.9}] [expr {$middle + 0.3}] [expr {$y + 0.2}]
    via via3 [expr {$middle - 0.2}] [expr {$y - 0.9}] [expr {$middle + 0.2}] [expr {$y - 0.5}]
  }
}

# device cells from the PDK's generator, one of each size
load th_caparray_devices -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt park_p w 0.42 l 0.35 nf 1 guard 1 viagt 100 botc 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt select_p w 6 l 0.35 nf 1 guard 1 viagt 100 botc 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt select_n w 2 l 0.35 nf 1 guard 1 viagt 100 botc 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt park_n w 0.42 l 0.35 nf 1 guard 1 viagt 100 botc 0
foreach def [cellname list children th_caparray_devices] {
  set w [dict get [cellname list property $def parameters] w]
  set polarity [expr {[string match *pfet* $def] ? "p" : "n"}]
  set role [expr {$w > 1 ? "sel" : "park"}]
  set device_def($polarity$role) $def
}

load th_caparray -force

# a generated device with its centre at x, y
proc place_device {def x y} {
  set a [mirror_x $x]
  box ${a}um ${y}um ${a}um ${y}um
  getcell $def child 0 0
}

# device rows of a switch tile: centre below the tile top, gate pad bottom, body rail,
# drain-source stub, left net, gate net
set rows {
  ppark  1.13   0.235 {0.75 0.98}   -0.18  x   sel
  psel   6.18   3.025 {3.54 3.77}    0.0   bp  desel
  nsel   12.795 1.005 {1.515 1.745} -0.155 bp  sel
  npark  15.795 0.215 {0.725 0.955} -0.155 x   desel
}

proc half {} {
  global side center unit_w unit_l column_pitch row_pitch column_x0 trim_y row_y0 ring_y
  global tile_pitch tile_x0 tile_top gate_top track_gap track_w rows device_def
  global CS_TRIM_WIDTHS CF_TRIM_WIDTHS SIDE_P_CODE CS_UNIT_WIDTH

  set plate_top_gap [expr {0.2 + $track_gap}]
  set last_tile [expr {$tile_x0 + 9 * $tile_pitch}]
  set f_spine_x [expr {$column_x0 + 4 * $column_pitch + $unit_w + 0.2 + $track_gap}]
  set bp_spine_x 5.4
  set x_line_x 4.4

  # main units, common centroid of Cs and Cf within the side
  set pattern {{s f s f s} {f s f s f} {f s f s f} {s f s f s} {s f s f s} {f s f s f}}
  for {set r 0} {$r < 6} {incr r} {
    set y [expr {$row_y0 + $r * $row_pitch}]
    for {set c 0} {$c < 5} {incr c} {
      set x [expr {$column_x0 + $c * $column_pitch}]
      if {[lindex $pattern $r $c] eq "s"} {
        mim [expr {$x + ($unit_w - $CS_UNIT_WIDTH) / 2.0}] $y $CS_UNIT_WIDTH $unit_l 1.0
      } else {
        mim $x $y $unit_w $unit_l 1.0
      }
      set stub_x [expr {$x + $unit_w / 2.0 - 1.0}]
      if {[lindex $pattern $r $c] eq "s"} {
        rect metal3 $stub_x [expr {$y - $plate_top_gap - $track_w}] [expr {$stub_x + 2.0}] [expr {$y - 0.2}]
      } else {
        rect metal3 $stub_x [expr {$y + $unit_l + 0.2}] [expr {$stub_x + 2.0}] [expr {$y + $unit_l + $plate_top_gap + $track_w}]
      }
    }
  }

  # channel tracks, f below and bp above in each channel
  for {set r 0} {$r <= 6} {incr r} {
    set below_top [expr {$trim_y + ($r) * $row_pitch + $unit_l + 0.2}]
    set above_bottom [expr {$trim_y + ($r + 1) * $row_pitch - 0.2}]
    rect metal3 [expr {$bp_spine_x + 1.2}] [expr {$below_top + $track_gap}] [expr {$f_spine_x + 0.8}] [expr {$below_top + $track_gap + $track_w}]
    if {$r < 6} {
      rect metal3 $bp_spine_x [expr {$above_bottom - $track_gap - $track_w}] [expr {$f_spine_x - 0.4}] [expr {$above_bottom - $track_gap}]
    }
  }

  # spines, f reaching below the trim row
  set top_f [expr {$ring_y - $row_pitch + $unit_l + 0.2 + $track_gap + $track_w}]
  set top_bp [expr {$ring_y - $row_pitch - 0.2 - $track_gap}]
  set bp_drop_y [expr {$trim_y + $row_pitch - 0.2 - $track_gap - $track_w}]
  rect metal3 $bp_spine_x $bp_drop_y [expr {$bp_spine_x + 0.8}] $top_bp
  rect metal3 $f_spine_x [expr {$trim_y - 0.95}] [expr {$f_spine_x + 0.8}] $top_f

  # The bp spine stops at the lowest bp track and comes down on metal2 under the dummy column.
  # Run on metal3 beside the trim row, it put 0.37 fF from bp on bit 0's wide plate alone.
  via via2 5.6 [expr {$bp_drop_y + 0.05}] 6.0 [expr {$bp_drop_y + 0.45}]
  rect metal2 1.0 $bp_drop_y 6.0 [expr {$bp_drop_y + $track_w}]
  rect metal2 1.0 [expr {$trim_y - 0.95}] [expr {1.0 + $track_w}] [expr {$bp_drop_y + $track_w}]
  rect metal2 1.0 [expr {$trim_y - 0.95}] 6.0 [expr {$trim_y - 0.45}]
  via via2 5.6 [expr {$trim_y - 0.9}] 6.0 [expr {$trim_y - 0.5}]
  rect metal3 5.5 [expr {$trim_y - 0.95}] 6.1 [expr {$trim_y - 0.45}]

  # top plates: column straps, a strap over the trim row and a bus along the top
  set strap_y [expr {$trim_y + $unit_l + 0.2 + $track_gap + 0.5}]
  set top_bus_y [expr {$top_f + 0.4}]
  set strap_end [expr {$column_x0 + 4 * $column_pitch + $unit_w / 2.0 + 0.5}]
  rect metal4 $x_line_x $strap_y $strap_end [expr {$strap_y + 0.5}]
  rect metal4 $x_line_x $top_bus_y $strap_end [expr {$top_bus_y + 0.8}]
  for {set c 0} {$c < 5} {incr c} {
    set middle [expr {$column_x0 + $c * $column_pitch + $unit_w / 2.0}]
    rect metal4 [expr {$middle - 0.5}] $strap_y [expr {$middle + 0.5}] [expr {$top_bus_y + 0.8}]
  }
  rect metal4 $x_line_x [expr {$trim_y - 8.15}] [expr {$x_line_x + 0.4}] [expr {$top_bus_y + 0.8}]
  via via3 $x_line_x [expr {$trim_y - 8.1}] [expr {$x_line_x + 0.4}] [expr {$trim_y - 7.7}]

  # trim row: switched Cs units above their tiles, then the fixed Cf units
  for {set k 0} {$k < 10} {incr k} {
    set middle [expr {$tile_x0 + $k * $tile_pitch + 1.31}]
    set w [lindex $CS_TRIM_WIDTHS $k]
    mim [expr {$middle - $w / 2.0}] $trim_y $w $unit_l 0.5
    rect metal3 [expr {$middle - 0.21}] [expr {$trim_y - 0.84}] [expr {$middle + 0.21}] $trim_y
    via via2 [expr {$middle - 0.16}] [expr {$trim_y - 0.8}] [expr {$middle + 0.16}] [expr {$trim_y - 0.48}]
    rect metal4 [expr {$middle - 0.25}] [expr {$trim_y + $unit_l - 0.2}] [expr {$middle + 0.25}] [expr {$strap_y + 0.5}]
  }
  set x [expr {$tile_x0 + 9 * $tile_pitch + 1.31 + [lindex $CS_TRIM_WIDTHS 9] / 2.0 + 0.2 + 1.2 + 0.2}]
  foreach w $CF_TRIM_WIDTHS {
    mim $x $trim_y $w $unit_l 0.5
    set middle [expr {$x + $w / 2.0}]
    rect metal3 [expr {$middle - 0.5}] [expr {$trim_y + $unit_l + 0.2}] [expr {$middle + 0.5}] [expr {$trim_y + $unit_l + $plate_top_gap + $track_w}]
    rect metal4 [expr {$middle - 0.25}] [expr {$trim_y + $unit_l - 0.2}] [expr {$middle + 0.25}] [expr {$strap_y + 0.5}]
    set x [expr {$x + $w + 0.4 + 1.2}]
  }

  # dummy ring: left column, bottom and top rows, bottom plates merged
  set ring_bottom [expr {$trim_y - 6.2}]
  rect metal3 0.8 $ring_bottom 4.2 [expr {$ring_y + 4.2}]
  rect metal3 0.8 $ring_bottom $center [expr {$trim_y - 1.4}]
  rect metal3 0.8 [expr {$ring_y - 0.2}] $center [expr {$ring_y + 4.2}]
  for {set r -1} {$r < 6} {incr r} {
    dummy 1.0 [expr {$row_y0 + $r * $row_pitch}] 3.0 $unit_l up
  }
  dummy 1.0 [expr {$trim_y - 5.14}] 3.0 3.0 down
  dummy 1.0 $ring_y 3.0 3.0 up
  for {set c 0} {$c < 5} {incr c} {
    dummy [expr {$column_x0 + $c * $column_pitch}] $ring_y $unit_w 3.0 up
  }
  dummy [expr {$center - 1.5}] $ring_y 3.0 3.0 up
  for {set j 0} {$j < 14} {incr j} {
    dummy [expr {$tile_x0 + 1.31 + 1.9 + $j * $tile_pitch - 0.8}] [expr {$trim_y - 5.14}] 1.6 3.0 down
  }

  # jumpers over the ring on metal4, bp to its bus and f to the port
  via via3 5.6 [expr {$trim_y - 0.9}] 6.0 [expr {$trim_y - 0.5}]
  rect metal4 5.6 [expr {$trim_y - 7.2}] 6.0 [expr {$trim_y - 0.5}]
  via via3 5.6 [expr {$trim_y - 7.2}] 6.0 [expr {$trim_y - 6.8}]
  set f_drop [expr {$f_spine_x + 0.2}]
  via via3 $f_drop [expr {$trim_y - 0.9}] [expr {$f_drop + 0.4}] [expr {$trim_y - 0.5}]
  rect metal4 $f_drop [expr {$gate_top - 8.4}] [expr {$f_drop + 0.4}] [expr {$trim_y - 0.5}]

  # bank buses
  rect metal3 5.4 [expr {$trim_y - 7.25}] [expr {$last_tile - 1.15}] [expr {$trim_y - 6.75}]
  rect metal3 4.3 [expr {$trim_y - 8.15}] [expr {$last_tile + 1.8}] [expr {$trim_y - 7.65}]

  # switch tiles
  for {set k 0} {$k < 10} {incr k} {
    set x [expr {$tile_x0 + $k * $tile_pitch}]
    set bit [expr {$k / 2}]
    if {$k % 2 == 0} {
      set line(sel) [expr {2 * $bit}]
      set line(desel) [expr {2 * $bit + 1}]
    } else {
      set line(sel) [expr {2 * $bit + 1}]
      set line(desel) [expr {2 * $bit}]
    }
    set lane(x) [expr {$x - 2.07}]
    set lane(bp) [expr {$x - 1.47}]
    set lane(unit) [expr {$x + 1.15}]
    set lane(sel) [expr {$x + 0.33}]
    set lane(desel) [expr {$x - 0.65}]
    set first(sel) ""
    set first(desel) ""
    set lowest(x) 0
    set lowest(bp) 0
    set lowest(unit) 0
    foreach {kind depth pad rail stub left gate} $rows {
      set y [expr {$tile_top - $depth}]
      place_device $device_def($kind) $x $y

      # drain and source to their lanes
      set ys [expr {$y + $stub}]
      rect metal1 $lane($left) [expr {$ys - 0.16}] [expr {$x - 0.205}] [expr {$ys + 0.16}]
      via via1 $lane($left) [expr {$ys - 0.16}] [expr {$lane($left) + 0.32}] [expr {$ys + 0.16}] x
      rect metal1 [expr {$x + 0.205}] [expr {$ys - 0.16}] [expr {$lane(unit) + 0.32}] [expr {$ys + 0.16}]
      via via1 $lane(unit) [expr {$ys - 0.16}] [expr {$lane(unit) + 0.32}] [expr {$ys + 0.16}] x
      set lowest($left) [expr {$ys - 0.16}]
      set lowest(unit) [expr {$ys - 0.16}]

      # gate to its lane
      set yg [expr {$y + $pad}]
      rect metal1 [expr {$x - 0.16}] $yg [expr {$x + 0.16}] [expr {$yg + 0.32}]
      via via1 [expr {$x - 0.16}] $yg [expr {$x + 0.16}] [expr {$yg + 0.32}] x
      if {$gate eq "sel"} {
        rect metal2 [expr {$x - 0.16}] $yg [expr {$lane(sel) + 0.32}] [expr {$yg + 0.32}]
      } else {
        rect metal2 $lane(desel) $yg [expr {$x + 0.16}] [expr {$yg + 0.32}]
      }
      if {$first($gate) eq ""} { set first($gate) [expr {$yg + 0.32}] }
    }

    # lanes up to the buses and the trim unit
    rect metal2 $lane(x) $lowest(x) [expr {$lane(x) + 0.32}] [expr {$trim_y - 7.65}]
    via via2 $lane(x) [expr {$trim_y - 8.1}] [expr {$lane(x) + 0.32}] [expr {$trim_y - 7.7}]
    rect metal2 $lane(bp) $lowest(bp) [expr {$lane(bp) + 0.32}] [expr {$trim_y - 6.75}]
    via via2 $lane(bp) [expr {$trim_y - 7.2}] [expr {$lane(bp) + 0.32}] [expr {$trim_y - 6.8}]
    rect metal2 $lane(unit) $lowest(unit) [expr {$lane(unit) + 0.32}] [expr {$trim_y - 0.48}]

    # gate lanes down to their lines
    foreach gate {sel desel} {
      set line_top [expr {$gate_top - 0.8 * $line($gate)}]
      rect metal2 $lane($gate) [expr {$line_top - 0.36}] [expr {$lane($gate) + 0.32}] $first($gate)
      via via2 $lane($gate) [expr {$line_top - 0.36}] [expr {$lane($gate) + 0.32}] [expr {$line_top - 0.04}]
    }
  }

  # an x lane beside the last unit lane, so every unit lane has the same neighbours
  set x [expr {$tile_x0 + 10 * $tile_pitch - 2.07}]
  set bottom [expr {$tile_top - 15.795 - 0.155 - 0.16}]
  rect metal2 $x $bottom [expr {$x + 0.32}] [expr {$trim_y - 7.65}]
  via via2 $x [expr {$trim_y - 8.1}] [expr {$x + 0.32}] [expr {$trim_y - 7.7}]

  # body rails, vdd joined at the outer end and vss toward the centre
  set vdd_x [expr {$tile_x0 - 2.7}]
  set vss_x [expr {$last_tile + 2.0}]
  foreach {kind depth pad rail stub left gate} $rows {
    set y [expr {$tile_top - $depth}]
    lassign $rail low high
    if {[string index $kind 0] eq "p"} {
      rect metal1 $vdd_x [expr {$y + $low}] [expr {$last_tile + 0.865}] [expr {$y + $high}]
    } else {
      rect metal1 [expr {$tile_x0 - 0.865}] [expr {$y + $low}] [expr {$vss_x + 0.32}] [expr {$y + $high}]
    }
  }
  set tie_y [expr {$gate_top - 8.4}]
  rect metal1 $vdd_x $tie_y [expr {$vdd_x + 0.32}] [expr {$tile_top - 1.13 + 0.98}]
  via via1 $vdd_x [expr {$tie_y + 0.04}] [expr {$vdd_x + 0.32}] [expr {$tie_y + 0.36}]
  via via2 $vdd_x [expr {$tie_y + 0.04}] [expr {$vdd_x + 0.32}] [expr {$tie_y + 0.36}]
  rect metal3 [expr {$vdd_x - 0.3}] $tie_y $center [expr {$tie_y + 0.4}]
  rect metal1 $vss_x $tie_y [expr {$vss_x + 0.32}] [expr {$tile_top - 12.795 + 1.745}]
  rect metal1 $vss_x $tie_y $center [expr {$tie_y + 0.32}]

  # gate lines, tied to the code on side p
  for {set i 0} {$i < 10} {incr i} {
    set top [expr {$gate_top - 0.8 * $i}]
    rect metal3 [expr {$vdd_x - 0.3}] [expr {$top - 0.4}] [expr {$vss_x + 0.62}] $top
    set bit [expr {$i / 2}]
    set net [expr {$i % 2 ? "trimb$bit" : "trim$bit"}]
    if {$side eq "p"} {
      set high [expr {(($SIDE_P_CODE >> $bit) & 1) != ($i % 2)}]
      set tie_x [expr {$high ? $vdd_x : $vss_x}]
      via via2 $tie_x [expr {$top - 0.36}] [expr {$tie_x + 0.32}] [expr {$top - 0.04}]
      via via1 $tie_x [expr {$top - 0.36}] [expr {$tie_x + 0.32}] [expr {$top - 0.04}]
    } else {
      tag $net metal3 [expr {$vdd_x - 0.3}] [expr {$top - 0.4}] [expr {$vdd_x + 0.5}] $top
    }
  }

  # ports of the side
  tag x_$side metal4 $x_line_x [expr {$trim_y - 3.0}] [expr {$x_line_x + 0.4}] [expr {$trim_y - 2.6}]
  tag bp_$side metal3 7.0 [expr {$trim_y - 7.25}] 8.0 [expr {$trim_y - 6.75}]
  tag f_$side metal4 $f_drop [expr {$gate_top - 8.4}] [expr {$f_drop + 0.4}] [expr {$gate_top - 8.0}]
}

foreach side {p n} { half }

# the ring to vss at the centre
via via2 [expr {$center - 0.2}] [expr {$trim_y - 3.0}] [expr {$center + 0.2}] [expr {$trim_y - 2.6}]
rect metal2 [expr {$center - 0.16}] [expr {$gate_top - 8.4}] [expr {$center + 0.16}] [expr {$trim_y - 2.6}]
via via1 [expr {$center - 0.16}] [expr {$gate_top - 8.4}] [expr {$center + 0.16}] [expr {$gate_top - 8.08}]
set side p
tag vdd metal3 20.0 [expr {$gate_top - 8.4}] 21.0 [expr {$gate_top - 8.0}]
tag vss metal1 [expr {$center - 2.0}] [expr {$gate_top - 8.4}] [expr {$center - 1.0}] [expr {$gate_top - 8.08}]

file mkdir $out
gds write $out/th_caparray.gds
quit -noprompt
