drc off
load th_bootsw -quiet
units microns
box values 0 0 0 0

# corners in any order, each an expression in um
proc rect {layer args} {
    lassign [lmap value $args {expr $value}] x1 y1 x2 y2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc device {name x y type args} {
    # the generators draw in internal units
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    units microns
    getcell $cell child 0 0 parent $x $y
    identify $name
}

proc via1 {x y} {
    rect m1 $x-0.145 $y-0.16 $x+0.145 $y+0.16
    rect m2 $x-0.16 $y-0.15 $x+0.16 $y+0.15
    rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
}

# vertical metal 1 from y to a rail, or to the net's track
proc stub {x y net} {
    global track
    set y [expr $y]
    set end $track($net)
    set far [expr {$end > $y ? $end + 0.16 : $end - 0.16}]
    rect m1 $x-0.145 $y $x+0.145 $far
    if {$net ni {vss vdd}} {via1 $x $end}
}

# tap ring on centre lines, with metal 1 on the sides listed
proc ring {tap x1 y1 x2 y2 sides} {
    set diffusion [dict get {psc psd nsc nsd} $tap]
    foreach {side a1 b1 a2 b2} [list left $x1 $y1 $x1 $y2 bottom $x1 $y1 $x2 $y1 \
            right $x2 $y1 $x2 $y2 top $x1 $y2 $x2 $y2] {
        rect $diffusion $a1-0.205 $b1-0.205 $a2+0.205 $b2+0.205
        rect li $a1-0.165 $b1-0.165 $a2+0.165 $b2+0.165
        rect $tap $a1-0.085 $b1-0.085 $a2+0.085 $b2+0.085
        if {$side in $sides} {
            rect m1 $a1-0.2 $b1-0.2 $a2+0.2 $b2+0.2
            rect mcon $a1-0.085 $b1-0.085 $a2+0.085 $b2+0.085
        }
    }
}

set nrow 8.0
array set track {vss 0.6 vdd 24.5 bottom 16.1 gate 16.6 pgate 17.1 phi 17.6 phib 18.1 phid 18.6 reset 19.1}

# capacitors
device Cboost 11.93 11.2 cap_mim_m3_1 w 22 l 22
device Cdelay 53.0 22.2 cap_mim_m3_1 w 5 l 5

# main switch: vin on the odd fingers, vout on the even ones
set sx 27.6
device Mswitch $sx $nrow nfet_01v8 w 5 l 0.15 nf 8 guard 0
for {set k 0} {$k < 9} {incr k} {
    set x [expr {$sx - 1.92 + 0.48 * $k}]
    set y [expr {$k % 2 ? $nrow + 0.7 : $nrow - 0.7}]
    rect m1 $x-0.13 $y-0.35 $x+0.13 $y+0.35
    rect via1 $x-0.13 $y-0.3 $x+0.13 $y+0.3
}

# straps, exits and gate ring
rect m2 $sx-2.1 $nrow+0.4 30.86 $nrow+1.9
rect m2 $sx-2.1 $nrow-1.9 $sx+2.1 $nrow-0.4
rect m3 $sx+0.3 0 $sx+1.8 $nrow+1.9
rect via2 $sx+0.4 $nrow+1.3 $sx+1.7 $nrow+1.8
rect m3 $sx-1.8 0 $sx-0.3 $nrow-1.2
rect via2 $sx-1.7 $nrow-1.8 $sx-0.4 $nrow-1.3
rect m1 $sx-1.825 $nrow-3.0 $sx+2.7 $nrow-2.66
rect m1 $sx-1.345 $nrow+2.66 $sx+2.7 $nrow+3.0
rect m1 $sx+2.35 $nrow-3.0 $sx+2.7 $nrow+3.0
stub $sx+2.525 $nrow+3.0 gate

# other devices: gate in the middle, source and drain jog out to 0.8 um either side
foreach {name type w x y left gate right} {
    Mlift        nfet_01v8     4    31.5 8.0  .     gate  .
    Mpgate_hold  nfet_01v8     1    33.7 8.0  .     gate  .
    Mpgate_start nfet_01v8     1    35.9 8.0  .     phi   .
    Mreset       nfet_01v8     12   38.1 8.0  .     reset vss
    MNreset_b    nfet_01v8     1    40.3 8.0  vss   phi   .
    MNreset_a    nfet_01v8     1    42.5 8.0  .     phid  reset
    MNdelay      nfet_01v8     0.42 44.7 8.0  vss   phib  phid
    MNinv        nfet_01v8     1    46.9 8.0  vss   phi   phib
    Moff         nfet_01v8     2    49.1 8.0  vss   phib  .
    Mclamp       nfet_01v8_lvt 12   51.3 8.0  .     vdd   gate
    Mpass        pfet_01v8     1    27.3 22.3 gate  pgate .
    Mcharge      pfet_01v8     1    29.5 22.3 .     gate  vdd
    Mpgate_up    pfet_01v8     1    35.9 22.3 pgate phi   vdd
    MPreset_b    pfet_01v8     2    40.3 22.3 vdd   phi   reset
    MPreset_a    pfet_01v8     2    42.5 22.3 vdd   phid  reset
    MPdelay      pfet_01v8     1    44.7 22.3 vdd   phib  phid
    MPinv        pfet_01v8     2    46.9 22.3 vdd   phi   phib
} {
    device $name $x $y $type w $w l 0.15 nf 1 guard 0
    set up [expr {$y == $nrow ? 1 : -1}]
    set pad [expr {$w / 2.0 + ($up > 0 ? 0.16 : 0.205)}]
    stub $x $y+$up*$pad $gate
    # the unused gate contact is too small alone
    rect m1 $x-0.145 $y-$up*$pad $x+0.145 $y-$up*($pad+0.3)
    foreach net [list $left $right] side {-1 1} {
        if {$net eq "."} continue
        rect m1 $x+$side*0.105 $y-0.13 $x+$side*0.945 $y+0.13
        stub $x+$side*0.8 $y $net
    }
}

# nodes shared by neighbours, taken to their track at the right one's left pin
foreach {x1 x2 y net} {
    31.5 33.7 8.0  bottom
    33.7 35.9 8.0  pgate
    35.9 38.1 8.0  bottom
    40.3 42.5 8.0  .
    49.1 51.3 8.0  .
    27.3 29.5 22.3 .
} {
    rect m1 $x1+0.105 $y-0.13 $x2-0.105 $y+0.13
    if {$net ne "."} {stub $x2-0.8 $y $net}
}

# Mlift takes vin from the switch strap
rect m1 30.555 7.87 31.395 8.13
rect m1 30.555 7.87 30.845 8.86
via1 30.7 8.7

# metal 2 tracks
foreach {net x1 x2} {
    bottom 23.3 37.3
    gate   26.5 52.1
    pgate  27.3 35.1
    phi    35.9 56.27
    phib   44.7 49.1
    phid   42.5 48.0
    reset  38.1 43.3
} {
    rect m2 $x1-0.16 $track($net)-0.15 $x2+0.16 $track($net)+0.15
}

# guard rings, wells and rails
ring psc 24.9 0.6 52.8 15.2 {left bottom right}
ring nsc 25.9 20.2 31.0 24.5 {left}
ring nsc 34.0 20.2 48.4 24.5 {left right top}
rect nwell 25.515 19.815 31.385 24.885
rect nwell 33.615 19.815 48.785 24.885
rect m1 24.7 0.2 53.0 1.0
rect m1 30.155 24.0 51.445 25.0

# top: the well of Mpass and Mcharge, their shared node and the plate of Cboost
rect m1 25.7 24.3 28.845 24.7
stub 28.7 22.3 vdd
rect m4 20.5 21.0 21.95 23.9
rect m4 20.5 23.2 26.3 23.9
rect m3 25.6 23.25 26.2 23.85
rect m2 25.65 23.3 26.15 23.8
rect via1 25.77 23.42 26.03 23.68
rect via2 25.76 23.41 26.04 23.69
rect via3 25.74 23.39 26.06 23.71

# bottom plate of Cboost
rect via2 23.36 15.96 23.64 16.24

# Cdelay: top plate to phid, bottom plate to the ring
rect m4 47.55 21.5 50.3 22.2
rect m3 47.6 18.3 48.2 22.2
rect via3 47.74 21.69 48.06 22.01
rect via2 47.76 18.46 48.04 18.74
rect m3 52.5 14.5 53.1 19.6
rect m2 52.55 14.55 53.05 15.15
rect via2 52.66 14.71 52.94 14.99
rect via1 52.67 14.72 52.93 14.98
rect m1 52.6 14.5 53.0 15.2

# ports
foreach {net layer x y} {vin m3 28.65 0.5 vout m3 26.55 0.5 phi m2 56.2 17.6 vdd m1 50.0 24.5 vss m1 50.0 0.6} {
    box values $x $y $x $y
    label $net FreeSans 0.3 0 0 0 c $layer
    port make
}

select top cell
gds write th_bootsw.gds
quit -noprompt
