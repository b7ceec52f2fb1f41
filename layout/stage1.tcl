# every cell is drawn afresh, so old views must not be loaded
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds *.ext]

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc paint_centred {layer x y width height} {
    paint_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via12 {x y} {
    paint_centred m1 $x $y 0.26 0.32
    paint_centred m2 $x $y 0.26 0.32
    paint_centred via1 $x $y 0.26 0.26
}

proc via23 {x y} {
    paint_centred m2 $x $y 0.28 0.37
    paint_centred m3 $x $y 0.34 0.34
    paint_centred via2 $x $y 0.28 0.28
}

proc via34 {x y} {
    paint_centred m3 $x $y 0.34 0.38
    paint_centred m4 $x $y 0.34 0.34
    paint_centred via3 $x $y 0.32 0.32
}

# one kit transistor a cell, centred on its origin, with its guard ring contacted on the side
# away from the gate tracks
proc device_cell {parent type w l ring} {
    set name [string map {. p} "${parent}_${type}_w${w}_l${l}_$ring"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf 1 viagt [expr {$ring eq "top" ? 100 : 0}] \
            viagb [expr {$ring eq "top" ? 0 : 100}]]]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
        save $name
        load $parent
        box values 0 0 0 0
    }
    return $name
}

# the generator's single-finger device with both gate contacts: strap pitch, gate and ring
# contact offsets beyond the diffusion, half width and half height
proc device_size {type w l} {
    set pitch [expr {$l + 0.29}]
    if {$type eq "nfet"} {
        return [list $pitch 0.275 0.785 [expr {$pitch / 2.0 + 0.78}] [expr {$w / 2.0 + 0.995}]]
    }
    return [list $pitch 0.32 0.83 [expr {$pitch / 2.0 + 0.835}] [expr {$w / 2.0 + 1.095}]]
}

# a via stack between two tracks, each metal2 or metal3, on a metal4 riser
proc riser {x low low_layer high high_layer} {
    set x [on_grid $x]
    foreach y [list $low $high] layer [list $low_layer $high_layer] {
        if {$layer eq "m2"} {
            via23 $x $y
            paint_centred m3 $x $y 0.5 0.5
        }
        via34 $x $y
    }
    paint_rect m4 [expr {$x - 0.17}] [expr {min($low, $high)}] [expr {$x + 0.17}] [expr {max($low, $high)}]
}

# the track segment that a terminal at x reaches, and its height, inside place_rows
proc segment {region x net} {
    upvar segment_index index centre centre
    set side [expr {$x < $centre ? "left" : "right"}]
    return [dict get $index $region,$side,$net]
}

proc track_y {segment} {
    upvar tracks tracks
    return [lindex $tracks [lindex [split $segment ,] 0] 1]
}

# Places two rows of devices, each centred on x = 0, and routes every terminal to a track.
# Straps of the upper row rise in metal2 to metal3 tracks above it, those of the lower row
# drop to metal3 tracks below it, and gates of both rows reach metal2 tracks between the rows
# in metal1. A track "a/b" carries net a left of the centre and net b right of it, and two
# such tracks crossed over at the centre give a differential pair the same neighbours on both
# sides. Each track runs only as far as its terminals, and metal4 risers join a net's tracks.
# Gate tracks of the upper row come first, so that gate straps of the two rows never cross.
# A net named again in a region is a shield, tied past the rows' ends. In mirrored rows a net
# outside the pairs gets two risers at mirror-image places, and the supplies join past both ends.
proc place_rows {parent rows regions gap_same gap_other track_pitch {mirrored 0}} {
    set placed {}
    set extent {}
    set row_end 0.0
    foreach devices $rows position {upper lower} {
        set width 0.0
        set previous ""
        foreach entry $devices {
            lassign $entry type w l
            lassign [device_size $type $w $l] pitch gate_offset ring_offset half_width
            if {$previous ne ""} {
                set width [expr {$width + ($previous ne $type ? $gap_other : \
                    ($type eq "pfet" ? 0.0 : $gap_same))}]
            }
            set width [expr {$width + 2 * $half_width}]
            set previous $type
        }
        set x [expr {-$width / 2.0}]
        set row_end [expr {max($row_end, $width / 2.0)}]
        set previous ""
        set top 0.0
        foreach entry $devices {
            lassign $entry type w l
            lassign [device_size $type $w $l] pitch gate_offset ring_offset half_width half_height
            if {$previous ne ""} {
                set x [expr {$x + ($previous ne $type ? $gap_other : \
                    ($type eq "pfet" ? 0.0 : $gap_same))}]
            }
            set x [expr {$x + $half_width}]
            lappend placed [list $position $x {*}$entry]
            set top [expr {max($top, $half_height)}]
            set x [expr {$x + $half_width}]
            set previous $type
        }
        dict set extent $position $top
    }

    # tracks: layer, y, left net, right net, region; rows and regions stack downwards
    set y [expr {[dict get $extent upper] + 1.0 + ([llength [dict get $regions above]] - 1) * $track_pitch}]
    set tracks {}
    foreach region {above gates below} layer {m3 m2 m3} {
        set names [dict get $regions $region]
        if {$region eq "above"} {
            set names [lreverse $names]
        }
        foreach name $names {
            lappend tracks [list $layer $y {*}[lrange [split $name/$name /] 0 1] $region]
            set y [expr {$y - $track_pitch}]
        }
        if {$region eq "above"} {
            set y [expr {-[dict get $extent upper] - 1.0}]
        } elseif {$region eq "gates"} {
            set lower_y [expr {$y + $track_pitch - 1.0 - [dict get $extent lower]}]
            set y [expr {$lower_y - [dict get $extent lower] - 1.0}]
        }
    }
    set centre 0.0

    set reach {}
    set terminals {}
    set segment_index {}
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        lassign [lindex $tracks $i] layer y left right region
        foreach side {left right} net [list $left $right] {
            set own [expr {$left eq $right ? "left" : $side}]
            if {![dict exists $segment_index $region,$side,$net]} {
                dict set segment_index $region,$side,$net $i,$own
            }
            dict set reach $i,$side {}
        }
    }

    foreach item $placed {
        lassign $item position x type w l left gate right
        lassign [device_size $type $w $l] pitch gate_offset ring_offset
        set up [expr {$position eq "upper" ? 1 : -1}]
        set cy [expr {$position eq "upper" ? 0.0 : $lower_y}]
        set region [expr {$position eq "upper" ? "above" : "below"}]
        set cell [device_cell $parent $type $w $l [expr {$up > 0 ? "top" : "bottom"}]]
        box position [on_grid $x]um [on_grid $cy]um
        getcell $cell child 0 0

        foreach net [list $left $right] side {-1 1} {
            set strap [expr {$x + $side * $pitch / 2.0}]
            set to [segment $region $strap $net]
            via12 $strap $cy
            paint_rect m2 [expr {$strap - 0.1}] $cy [expr {$strap + 0.1}] [track_y $to]
            via23 $strap [track_y $to]
            dict lappend reach $to $strap
            dict lappend terminals $net $strap
        }
        set ring [expr {$x + ($x < $centre ? -1 : 1) * ($pitch / 2.0 + 0.46)}]
        set ring_y [expr {$cy + $up * ($w / 2.0 + $ring_offset)}]
        set to [segment $region $ring [expr {$type eq "nfet" ? "vss" : "vdd"}]]
        via12 $ring $ring_y
        paint_rect m2 [expr {$ring - 0.1}] $ring_y [expr {$ring + 0.1}] [track_y $to]
        via23 $ring [track_y $to]
        dict lappend reach $to $ring

        # the unused gate contact is below metal1's minimum area by itself
        set pad [expr {$cy + $up * ($w / 2.0 + $gate_offset)}]
        paint_rect m1 [expr {$x - 0.145}] [expr {$pad - 0.115 * $up}] [expr {$x + 0.145}] [expr {$pad + 0.245 * $up}]

        set pad [expr {$cy - $up * ($w / 2.0 + $gate_offset)}]
        set to [segment gates $x $gate]
        paint_rect m1 [expr {$x - 0.115}] [track_y $to] [expr {$x + 0.115}] $pad
        via12 $x [track_y $to]
        dict lappend reach $to $x
        dict lappend terminals $gate $x
    }

    # crossovers: the left net jogs in the track's own layer, the right one bridges above it
        for {set i 0} {$i < [llength $tracks] - 1} {incr i} {
        lassign [lindex $tracks $i] layer y a b region
        lassign [lindex $tracks [expr {$i + 1}]] next_layer next_y c d next_region
        if {$a eq $b || $a ne $d || $b ne $c || $region ne $next_region} {
            continue
        }
        paint_rect $layer -0.17 $next_y 0.17 $y
        dict lappend reach $i,left 0.0
        dict lappend reach [expr {$i + 1}],right 0.0
        set middle [expr {($y + $next_y) / 2.0}]
        if {$layer eq "m3"} {
            set bridge m4
            via34 -0.75 $next_y
            via34 0.75 $y
        } else {
            set bridge m3
            via23 -0.75 $next_y
            via23 0.75 $y
        }
        paint_rect $bridge -0.92 $next_y -0.58 $middle
        paint_rect $bridge -0.92 [expr {$middle - 0.17}] 0.92 [expr {$middle + 0.17}]
        paint_rect $bridge 0.58 $middle 0.92 $y
        dict lappend reach [expr {$i + 1}],left -0.75
        dict lappend reach $i,right 0.75
    }

    # each net's tracks in the different regions, joined by a riser near its own terminals, at
    # mirror-image places for the two nets of a pair; the supplies join past the rows' ends
    set x_end [expr {$row_end + 1.5}]
    set home {}
    foreach track $tracks {
        lassign $track layer y left right
        if {$left ne $right} {
            foreach net [list $left $right] side {left right} {
                if {![dict exists $home $net]} {
                    dict set home $net $side
                }
            }
        }
    }
    set chains {}
    foreach key [dict keys $segment_index] {
        set net [lindex [split $key ,] 2]
        if {[dict exists $chains $net] || ![dict exists $terminals $net]} {
            continue
        }
        set xs [lsort -real [dict get $terminals $net]]
        set side [expr {[lindex $xs 0] + [lindex $xs end] < 0 ? "left" : "right"}]
        if {[dict exists $home $net]} {
            set side [dict get $home $net]
            set xs [lsort -real [lmap x $xs {expr {($x < 0) == ($side eq "left") ? $x : [continue]}}]]
        }
        set chain {}
        foreach region {above gates below} {
            if {[dict exists $segment_index $region,$side,$net]} {
                lappend chain [dict get $segment_index $region,$side,$net]
            }
        }
        if {[llength $chain] < 2} {
            continue
        }
        if {$net in {vss vdd}} {
            set x $x_end
            set x_end [expr {$x_end + 0.9}]
        } else {
            set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
            set x [expr {$x + ($side eq "left" ? -0.25 : 0.25)}]
        }
        dict set chains $net [list $x $chain]
    }
    set placed_risers {}
    set taken {{placed x} {
        expr {[lsearch -exact [lmap other $placed {expr {abs($other - $x) < 0.8}}] 1] >= 0}
    }}
    foreach net [lsort -command {apply {{a b} {upvar chains chains
            expr {abs([lindex [dict get $chains $a] 0]) < abs([lindex [dict get $chains $b] 0]) ? -1 : 1}}}} \
            [dict keys $chains]] {
        lassign [dict get $chains $net] x chain
        set outward [expr {$x < 0 ? -0.8 : 0.8}]
        if {$x >= $row_end} {
            set outward 0.9
        }
        set twins [expr {$mirrored && ![dict exists $home $net]}]
        while {abs($x) < 1.55 || [apply $taken $placed_risers $x] ||
                ($twins && [apply $taken $placed_risers [expr {-$x}]])} {
            set x [expr {$x + $outward}]
        }
        set places [expr {$twins ? [list $x [expr {-$x}]] : [list $x]}]
        foreach at $places {
            lappend placed_risers $at
            foreach low [lrange $chain 1 end] high [lrange $chain 0 end-1] {
                riser $at [track_y $low] [lindex $tracks [lindex [split $low ,] 0] 0] \
                    [track_y $high] [lindex $tracks [lindex [split $high ,] 0] 0]
                dict lappend reach $low $at
                dict lappend reach $high $at
            }
        }
    }

    set x $x_end
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        lassign [lindex $tracks $i] layer y net right region
        set primary [dict get $segment_index $region,left,$net]
        if {$primary eq "$i,left"} {
            continue
        }
        dict lappend reach $i,left [expr {-$row_end - 1.0}] $x
        dict lappend reach $primary $x
        riser $x $y $layer [track_y $primary] [lindex $tracks [lindex [split $primary ,] 0] 0]
        set x [expr {$x + 0.9}]
    }

    set ends {}
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        lassign [lindex $tracks $i] layer y left right
        set half [expr {$layer eq "m3" ? 0.17 : 0.1}]
        set xs [concat [dict get $reach $i,left] [dict get $reach $i,right]]
        set nets [list $left]
        if {$left ne $right} {
            set xs [dict get $reach $i,left]
            lappend nets $right
        }
        foreach net $nets {
            if {[llength $xs] > 0} {
                set from [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
                set to [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
                paint_rect $layer $from [expr {$y - $half}] $to [expr {$y + $half}]
                if {![dict exists $ends $net,$layer]} {
                    dict set ends $net,$layer [list [expr {$from + 0.15}] $y]
                }
            }
            set xs [dict get $reach $i,right]
        }
    }
    return $ends
}

proc pin {name layer x y number} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name center $layer
    port make $number
}

proc comparator {} {
    load comparator -silent
    box values 0 0 0 0

    # the input pair sits in the lower row, four fingers a side, common centroid as ABBA BAAB
    # between dummies, so that the mirror image swaps the two sides like every other device
    set pair [list {nfet 2 0.15 vss clk tail} {nfet 3 0.5 vss vss vss}]
    foreach side {p n n p} {
        lappend pair [list nfet 3 0.5 drain$side in$side tail]
    }
    foreach side {n p p n} {
        lappend pair [list nfet 3 0.5 tail in$side drain$side]
    }
    lappend pair {nfet 3 0.5 vss vss vss} {nfet 2 0.15 tail clk vss}

    # output latch, buffers, resets, loads and cross-coupled pair in the upper row
    set left {
        {pfet 2 0.15 vdd clearq latchq_mid}
        {pfet 2 0.15 latchq_mid qb q}
        {nfet 1 0.15 vss clearq q}
        {nfet 1 0.15 q qb vss}
        {pfet 1 0.15 outn outp clearq}
        {pfet 1 0.15 vdd clk drainp}
        {pfet 1 0.15 vdd clk outp}
        {pfet 2 0.3 vdd outn outp}
        {nfet 0.5 0.15 vss outp clearq}
        {nfet 2 0.3 outn outp drainp}
    }
    set right {
        {nfet 2 0.3 drainn outn outp}
        {nfet 0.5 0.15 setq outn vss}
        {pfet 2 0.3 outn outp vdd}
        {pfet 1 0.15 outn clk vdd}
        {pfet 1 0.15 drainn clk vdd}
        {pfet 1 0.15 setq outn outp}
        {nfet 1 0.15 vss q qb}
        {nfet 1 0.15 qb setq vss}
        {pfet 2 0.15 qb q latchqb_mid}
        {pfet 2 0.15 latchqb_mid setq vdd}
    }

    # tracks of each region, nearest the devices first
    set regions {
        above {vss outp/outn outn/outp vss drainp/drainn vdd clearq/setq latchq_mid/latchqb_mid vdd q qb}
        gates {vss outp/outn outn/outp vss clearq/setq qb q clk vss inp/inn inn/inp vss}
        below {vss drainp/drainn drainn/drainp vss tail}
    }
    set ends [place_rows comparator [list [concat $left $right] $pair] $regions 0.3 1.2 1.4]

    set number 1
    foreach {name layer} {inp m2 inn m2 clk m2 q m3 qb m3 vdd m3 vss m3} {
        pin $name $layer {*}[dict get $ends $name,$layer] $number
        incr number
    }

    save comparator
    gds write comparator.gds
}

# Stage 1's MIM units in a common-centroid array. S and F are Cs and Cf of the p side, s and f
# those of the n side and D a dummy, with rows from the bottom. Each p unit has its n twin at the
# point reflection through the centre, and Cs and Cf of each side have their centroid there too.
proc cap_array_s1 {} {
    load cap_array_s1_unit -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.98 l 4.98}]
    save cap_array_s1_unit
    load cap_array_s1 -silent
    box values 0 0 0 0

    set pattern {fssFDFSfS SFfDSsfFs FfSDDDsFf SfFSsDFfs sFsfDfSSF}
    set columns 11
    set rows 7
    set pitch_x 9.5
    set pitch_y 9.0
    set kinds {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set kind D
            if {$i > 0 && $i < $columns - 1 && $j > 0 && $j < $rows - 1} {
                set kind [string index [lindex $pattern [expr {$j - 1}]] [expr {$i - 1}]]
            }
            dict set kinds $i,$j $kind
        }
    }
    set width [expr {($columns - 1) * $pitch_x}]
    set height [expr {($rows - 1) * $pitch_y}]

    # unit outline: bottom plate, MIM layer, top plate and the bottom contact on the right
    set plate_x 3.42
    set mim_left -3.22
    set mim_y 2.49
    set top_left -3.025
    set top_y 2.295
    set contact_right 3.40

    # one net per track: bottom plates run in metal1 under the rows, p side to the left,
    # and summing nodes in metal4 in the row gaps, xp to the left
    set bottom_y {S 1.8 F 0.6 f -0.6 s -1.8}
    set bottom_net {S bsp F bfp s bsn f bfn}
    set joiner_x [list S -11.0 F -12.5 s [expr {$width + 11.0}] f [expr {$width + 12.5}]]
    set stub_x -0.73
    set via2_x 2.35
    set track_half 0.15
    set spine_left -7.6
    set spine_right -6.6

    # vss in metal3, 1.34 um clear of every MIM layer: a strip in each column gap, a band under
    # each summing node track, and beside the array over the bottom plate tracks and joiners
    for {set i 0} {$i < $columns - 1} {incr i} {
        set x [expr {$i * $pitch_x}]
        paint_rect m3 [expr {$x + $plate_x + 0.4}] -4.0 [expr {$x + $pitch_x + $mim_left - 1.34}] [expr {$height + 4.0}]
    }
    for {set j 0} {$j < $rows - 1} {incr j} {
        set y [expr {$j * $pitch_y}]
        paint_rect m3 -3.0 [expr {$y + $mim_y + 1.34}] [expr {$width + 3.0}] [expr {$y + $pitch_y - $mim_y - 1.34}]
    }
    foreach side {-1 1} {
        set edge [expr {$side < 0 ? 0.0 : $width}]
        set cover_inner [expr {$edge + $side * 10.0}]
        set cover_outer [expr {$edge + $side * 16.5}]
        paint_rect m3 [expr {min($cover_inner, $cover_outer)}] -4.0 [expr {max($cover_inner, $cover_outer)}] [expr {$height + 4.0}]
        for {set j 1} {$j < $rows - 1} {incr j} {
            set y [expr {$j * $pitch_y}]
            set inner [expr {$edge - $side * 3.0}]
            paint_rect m3 [expr {min($cover_inner, $inner)}] [expr {$y - 3.0}] [expr {max($cover_inner, $inner)}] [expr {$y + 3.0}]
        }
    }

    # units, dummies tied to vss in metal4, and a metal4 fence midway across each column gap
    # that keeps a unit's bottom contact away from its neighbour's top plate
    set fence_y [expr {$pitch_y / 2.0 - $track_half - 0.5}]
    set fence_left [expr {($contact_right + $pitch_x + $top_left) / 2.0 - 0.5}]
    dict for {key kind} $kinds {
        lassign [split $key ,] i j
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        box position [on_grid $x]um [on_grid $y]um
        getcell cap_array_s1_unit child 0 0
        if {$kind eq "D"} {
            paint_rect m4 [expr {$x + $fence_left - $pitch_x}] [expr {$y - $fence_y}] \
                [expr {$x + $fence_left}] [expr {$y + $fence_y}]
        }
        if {$i < $columns - 1} {
            paint_rect m4 [expr {$x + $fence_left}] [expr {$y - $fence_y}] \
                [expr {$x + $fence_left + 1.0}] [expr {$y + $fence_y}]
            paint_rect via3 [expr {$x + $fence_left + 0.06}] [expr {$y - 1.5}] [expr {$x + $fence_left + 0.44}] [expr {$y + 1.5}]
        }
    }

    # summing node tracks: a unit of row r reaches xp in the gap above if r is even and below
    # if odd, xn the other way, so that each gap holds one net and both nets have three tracks
    for {set gap 0} {$gap < $rows - 1} {incr gap} {
        set y [expr {($gap + 0.5) * $pitch_y}]
        if {$gap % 2} {
            paint_rect m4 $spine_left [expr {$y - $track_half}] [expr {$width - 4.5}] [expr {$y + $track_half}]
        } else {
            paint_rect m4 4.5 [expr {$y - $track_half}] [expr {$width - $spine_left}] [expr {$y + $track_half}]
        }
    }
    set xp_low [expr {1.5 * $pitch_y - $track_half}]
    paint_rect m4 $spine_left $xp_low $spine_right [expr {$height + 6.0}]
    paint_rect m4 [expr {$width - $spine_right}] -6.0 [expr {$width - $spine_left}] [expr {$height - $xp_low}]

    dict for {key kind} $kinds {
        lassign [split $key ,] i j
        if {$kind eq "D"} {
            continue
        }
        set x [expr {$i * $pitch_x}]
        set y [expr {$j * $pitch_y}]
        set row [expr {$j - 1}]
        set up [expr {($row % 2 == 0) == ($kind in {S F}) ? 1 : -1}]
        paint_rect m4 [expr {$x + $stub_x - 0.5}] [expr {$y + $up * ($top_y - 0.2)}] \
            [expr {$x + $stub_x + 0.5}] [expr {$y + $up * $pitch_y / 2.0}]
        via23 [expr {$x + $via2_x}] [expr {$y + [dict get $bottom_y $kind]}]
        via12 [expr {$x + $via2_x}] [expr {$y + [dict get $bottom_y $kind]}]
    }

    # bottom plate tracks in metal1 under each row, joined in metal2 beside the array; where a
    # track crosses a column gap, a vss patch of metal2 hides it from the summing node tracks
    for {set j 1} {$j < $rows - 1} {incr j} {
        set y [expr {$j * $pitch_y}]
        for {set i 0} {$i < $columns - 1} {incr i} {
            set x [expr {$i * $pitch_x}]
            paint_rect m2 [expr {$x + $plate_x - 0.22}] [expr {$y - 2.3}] [expr {$x + $pitch_x - $plate_x + 0.22}] [expr {$y + 2.3}]
            paint_rect via2 [expr {$x + $plate_x + 0.66}] [expr {$y - 1.5}] [expr {$x + $plate_x + 1.24}] [expr {$y + 1.5}]
        }
        foreach kind {S F s f} {
            set track_y [expr {$y + [dict get $bottom_y $kind]}]
            set joiner [dict get $joiner_x $kind]
            if {$kind in {S F}} {
                paint_rect m1 [expr {$joiner - 0.25}] [expr {$track_y - 0.2}] \
                    [expr {$width - $pitch_x + $via2_x + 0.5}] [expr {$track_y + 0.2}]
            } else {
                paint_rect m1 [expr {$pitch_x + $via2_x - 0.5}] [expr {$track_y - 0.2}] \
                    [expr {$joiner + 0.25}] [expr {$track_y + 0.2}]
            }
            via12 $joiner $track_y
        }
    }
    foreach kind {S F} {
        set x [dict get $joiner_x $kind]
        paint_rect m2 [expr {$x - 0.25}] -6.0 [expr {$x + 0.25}] [expr {$height - $pitch_y + 2.0}]
    }
    foreach kind {s f} {
        set x [dict get $joiner_x $kind]
        paint_rect m2 [expr {$x - 0.25}] [expr {$pitch_y - 2.0}] [expr {$x + 0.25}] [expr {$height + 6.0}]
    }

    set middle [expr {($spine_left + $spine_right) / 2.0}]
    pin xp m4 $middle [expr {$height + 5.7}] 1
    pin xn m4 [expr {$width - $middle}] -5.7 2
    set number 3
    foreach kind {S F s f} {
        set x [dict get $joiner_x $kind]
        pin [dict get $bottom_net $kind] m2 $x [expr {$kind in {S F} ? -5.7 : $height + 5.7}] $number
        incr number
    }
    pin vss m3 -16.0 [expr {$height / 2.0}] $number

    save cap_array_s1
    gds write cap_array_s1.gds
}

# Stage 1's OTA in four blocks of two rows each, stacked as input pair, pmos, nmos and
# switches, with the cmfb capacitors below. The outn half of every pair lies left of x = 0
# and the outp half is its mirror image. Each block's tracks run out to metal4 channels
# beside the blocks in the same order on both sides. A net of a pair leaves on its own side
# and every other net on both, so that outp and outn cross the same nets in the same layers.
proc ota_s1 {} {
    set gap_same 0.3
    set gap_other 1.2
    set track_pitch 1.4
    set twin {foldn foldp foldp foldn outn outp outp outn sinkn sinkp sinkp sinkn
        refrn refrp refrp refrn inp inn inn inp}

    # right half of a row: the left half reflected, with each net swapped for its twin
    set mirror {{devices twin} {
        lmap device [lreverse $devices] {
            lassign $device type w l left gate right
            list $type $w $l {*}[lmap net [list $right $gate $left] {
                expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}}]
        }
    }}

    # centres of the devices as place_rows sets them
    set positions {{rows gap_same gap_other} {
        set placed {}
        foreach devices $rows position {upper lower} {
            set width 0.0
            set previous ""
            foreach entry $devices {
                lassign $entry type w l
                lassign [device_size $type $w $l] pitch gate_offset ring_offset half_width
                if {$previous ne ""} {
                    set width [expr {$width + ($previous ne $type ? $gap_other : \
                        ($type eq "pfet" ? 0.0 : $gap_same))}]
                }
                set width [expr {$width + 2 * $half_width}]
                set previous $type
            }
            set x [expr {-$width / 2.0}]
            set previous ""
            set extent 0.0
            foreach entry $devices {
                lassign $entry type w l
                lassign [device_size $type $w $l] pitch gate_offset ring_offset half_width half_height
                if {$previous ne ""} {
                    set x [expr {$x + ($previous ne $type ? $gap_other : \
                        ($type eq "pfet" ? 0.0 : $gap_same))}]
                }
                set x [expr {$x + $half_width}]
                lappend placed [list $position $x {*}$entry]
                set extent [expr {max($extent, $half_height)}]
                set x [expr {$x + $half_width}]
                set previous $type
            }
            dict set placed_extent $position $extent
        }
        list $placed $placed_extent
    }}

    # where a net's track on one side ends nearest the outside: layer, y and x
    set track_end {{placed extent regions track_pitch region net side} {
        set upper [dict get $extent upper]
        set lower [dict get $extent lower]
        set gates [llength [dict get $regions gates]]
        set lower_y [expr {-$upper - 1.0 - ($gates - 1) * $track_pitch - 1.0 - $lower}]
        set names [dict get $regions $region]
        set order [expr {$region eq "above" ? [lreverse [lsearch -all -glob $names *]] : \
            [lsearch -all -glob $names *]}]
        set found -1
        set split 0
        foreach j $order {
            set pair [split [lindex $names $j]/[lindex $names $j] /]
            if {[lindex $pair [expr {$side eq "left" ? 0 : 1}]] eq $net} {
                set found $j
                set split [expr {[lindex $pair 0] ne [lindex $pair 1]}]
                break
            }
        }
        switch $region {
            above {set y [expr {$upper + 1.0 + $found * $track_pitch}] ; set layer m3}
            gates {set y [expr {-$upper - 1.0 - $found * $track_pitch}] ; set layer m2}
            below {set y [expr {$lower_y - $lower - 1.0 - $found * $track_pitch}] ; set layer m3}
        }
        set xs {}
        foreach item $placed {
            lassign $item position x type w l left gate right
            lassign [device_size $type $w $l] pitch
            set supply [expr {$type eq "nfet" ? "vss" : "vdd"}]
            set ring [expr {$x + ($x < 0 ? -1 : 1) * ($pitch / 2.0 + 0.46)}]
            if {$region eq "gates"} {
                set candidates [list $x $gate]
            } elseif {($region eq "above") == ($position eq "upper")} {
                set candidates [list [expr {$x - $pitch / 2.0}] $left [expr {$x + $pitch / 2.0}] $right $ring $supply]
            } else {
                set candidates {}
            }
            foreach {at name} $candidates {
                if {$name eq $net && (!$split || ($at < 0) == ($side eq "left"))} {
                    lappend xs $at
                }
            }
        }
        set xs [lsort -real $xs]
        list $layer $y [expr {$side eq "left" ? [lindex $xs 0] : [lindex $xs end]}]
    }}

    # sides each net leaves on
    set sides {}
    dict for {net other} $twin {
        dict set sides $net [expr {$net in {foldn outn sinkn refrn inp} ? "left" : "right"}]
    }
    foreach net {vbn vbpc ib vbref vbnc cmfb vcm phs phsb pha vss vdd} {
        dict set sides $net {left right}
    }

    # blocks: name, upper row's left half, lower row's left half, tracks, lvt cells, exports
    set blocks {}

    # input pair, nine fingers a side as ABABBABAB from the outside with a dummy beyond,
    # and the tail with its bias diodes between dummies
    set upper {{nfet 6 0.6 vss vss vss}}
    foreach finger {A B A B B A B A B} {
        lappend upper [expr {$finger eq "A" ? {nfet 6 0.6 tail inp foldn} : {nfet 6 0.6 tail inn foldp}}]
    }
    set lower {{nfet 1.2 0.6 vss vss vss} {nfet 1.2 0.6 vss vbn vbpc}}
    for {set i 0} {$i < 8} {incr i} {
        lappend lower {nfet 1.2 0.6 vss vbn vbn}
    }
    for {set i 0} {$i < 20} {incr i} {
        lappend lower {nfet 1.2 0.6 vss vbn tail}
    }
    lappend blocks [list ota_s1_input $upper $lower {
        above {vss foldn/foldp foldp/foldn tail}
        gates {inp/inn inn/inp vss vbn}
        below {vss tail vbn vbpc}
    } {nfet 6 0.6 top} {
        above foldn above foldp above vss gates inp gates inn below vbn below vbpc
    }]

    # fold sources interdigitated with their bias mirrors outside, cascodes below, dummies at
    # the ends
    set upper {{pfet 27 0.75 vdd vdd vdd} {pfet 27 0.75 vdd ib vbnc} {pfet 27 0.75 vdd ib vbref}
        {pfet 27 0.75 vdd ib vbref}}
    for {set i 0} {$i < 8} {incr i} {
        lappend upper {pfet 27 0.75 vdd ib vbn}
    }
    lappend upper {pfet 27 0.75 vdd ib ib}
    for {set i 0} {$i < 20} {incr i} {
        lappend upper {pfet 27 0.75 vdd ib foldn} {pfet 27 0.75 vdd ib foldp}
    }
    set lower {{pfet 0.7 0.45 vdd vdd vdd} {pfet 0.7 0.45 vdd vbpc vbpc}}
    for {set i 0} {$i < 24} {incr i} {
        lappend lower {pfet 5.5 0.45 foldn vbpc outn} {pfet 5.5 0.45 foldp vbpc outp}
    }
    lappend blocks [list ota_s1_pmos $upper $lower {
        above {vdd foldn/foldp foldp/foldn ib vbn vbref vbnc}
        gates {ib vbpc vdd}
        below {vdd foldn/foldp foldp/foldn outn/outp outp/outn vbpc}
    } {} {
        above foldn above foldp above ib above vbn above vbref above vbnc above vdd
        below outn below outp below vbpc
    }]

    # nmos cascodes over the cmfb sinks, interdigitated, the cmfb reference and dummies outside
    set upper {{nfet 0.6 1.5 vss vss vss} {nfet 0.6 1.5 vss vbnc vbnc}}
    for {set i 0} {$i < 10} {incr i} {
        lappend upper {nfet 3.2 0.6 sinkn vbnc outn} {nfet 3.2 0.6 sinkp vbnc outp}
    }
    set lower {{nfet 4.5 0.9 vss vss vss} {nfet 4.5 0.9 vss vbref vbref} {nfet 4.5 0.9 vss vbref vbref}}
    for {set i 0} {$i < 10} {incr i} {
        lappend lower {nfet 4.5 0.9 vss cmfb sinkn} {nfet 4.5 0.9 vss cmfb sinkp}
    }
    lappend blocks [list ota_s1_nmos $upper $lower {
        above {vss outn/outp outp/outn sinkn/sinkp sinkp/sinkn vbnc}
        gates {vbnc cmfb vbref vss}
        below {vss sinkn/sinkp sinkp/sinkn vbref}
    } {} {
        above outn above outp above vbnc above vss gates cmfb below vbref
    }]

    # output reset gates and cmfb switches
    set upper {{pfet 16 0.4 vcm phsb outn} {pfet 16 0.4 vcm phsb outn}}
    set lower {{nfet 0.5 0.16 vbref phs refrn} {nfet 0.5 0.16 cmfb pha refrn} {nfet 16 0.16 vcm phs outn}}
    lappend blocks [list ota_s1_switch $upper $lower {
        above {vdd outn/outp vcm}
        gates {phsb phs pha}
        below {vss outn/outp vcm refrn/refrp cmfb vbref}
    } {pfet 16 0.4 top nfet 0.5 0.16 bottom nfet 16 0.16 bottom} {
        above outn above outp above vcm above vdd gates phsb gates phs gates pha below refrn
        below refrp below cmfb below vbref below vss
    }]

    # clock-loss detector, cmfb preset and the phs inverter, one of each on the centre line.
    # The inverter stays out of the switch rows, where its drain would sit nearer one output.
    # phsb leaves under vdd, which shields it from the vbref track of the switches above, and
    # pha leaves away from ib.
    set upper {{pfet 1 1.8 vdd ib lost} {pfet 1 1.5 vdd lost vdd} {pfet 2 0.15 vdd lost lostb}
        {pfet 1 0.15 vdd lostb preset} {pfet 1.2 0.16 vdd phs phsb}}
    set lower {{nfet 0.5 0.8 vss lost lostb} {nfet 0.5 0.15 vss pha lost} {nfet 0.5 0.15 vss lostb preset}
        {nfet 0.5 0.16 vbref preset cmfb} {nfet 0.6 0.16 vss phs phsb}}
    lappend blocks [list ota_s1_preset $upper $lower {
        above {phsb vdd lost lostb preset}
        gates {ib lost lostb pha preset phs}
        below {vss phsb lost lostb preset vbref cmfb}
    } {nfet 0.5 0.16 bottom} {
        gates ib gates pha gates phs above phsb below vbref below cmfb above vdd below vss
    }]

    # draw the blocks, stacked downwards with 3 um between them
    load ota_s1 -silent
    box values 0 0 0 0
    set top 0.0
    set reach 0.0
    set points {}
    foreach block $blocks {
        lassign $block name upper lower regions lvt exports
        if {$name ne "ota_s1_preset"} {
            set upper [concat $upper [apply $mirror $upper $twin]]
            set lower [concat $lower [apply $mirror $lower $twin]]
        }
        load $name -silent
        box values 0 0 0 0
        place_rows $name [list $upper $lower] $regions $gap_same $gap_other $track_pitch \
            [expr {$name ne "ota_s1_preset"}]

        # place_rows draws standard devices; the lvt ones are redrawn in place with the same geometry
        foreach {type w l ring} $lvt {
            set cell [string map {. p} "${name}_${type}_w${w}_l${l}_$ring"]
            load $cell
            select top cell
            erase
            select clear
            box values 0 0 0 0
            set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_lvt_defaults] \
                [list w $w l $l nf 1 viagt [expr {$ring eq "top" ? 100 : 0}] \
                viagb [expr {$ring eq "top" ? 0 : 100}]]]
            sky130::sky130_fd_pr__${type}_01v8_lvt_draw $parameters
            save $cell
        }
        load $name
        save $name
        select top cell
        lassign [lmap value [select bbox] {expr {$value * 0.005}}] x1 y1 x2 y2
        set reach [expr {max($reach, -$x1, $x2)}]
        set offset [expr {$top - 3.0 - $y2}]
        if {$top == 0.0} {
            set offset [expr {-$y2}]
        }
        set top [expr {$offset + $y1}]
        load ota_s1
        box values 0 0 0 0
        box position 0um [on_grid $offset]um
        getcell $name child 0 0

        lassign [apply $positions [list $upper $lower] $gap_same $gap_other] placed extent
        foreach {region net} $exports {
            foreach side [dict get $sides $net] {
                lassign [apply $track_end $placed $extent $regions $track_pitch $region $net $side] layer y x
                dict lappend points $net,$side [list $layer [expr {$y + $offset}] $x]
            }
        }
    }

    # cmfb capacitors below the switches, sense pair inside, each side the mirror of the other
    foreach {cell side} {ota_s1_refresh 8.5 ota_s1_sense 2} {
        load $cell -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
        save $cell
    }
    load ota_s1
    box values 0 0 0 0
    set high [expr {$top - 3.0}]
    set middle [expr {$high - 8.0}]
    set low [expr {$middle - 6.45}]
    foreach {cell x plate top_net bottom_net} {
        ota_s1_refresh -16 refrn outn refrn ota_s1_sense -4 cmfb outn cmfb
        ota_s1_sense 4 cmfb outp cmfb ota_s1_refresh 16 refrp outp refrp
    } {
        box position [on_grid $x]um [on_grid $middle]um
        if {$x < 0} {
            getcell $cell child 0 0
            set stub [expr {$x - 0.73}]
        } else {
            getcell $cell h child 0 0
            set stub [expr {$x + 0.73}]
        }
        set side [expr {$x < 0 ? "left" : "right"}]
        paint_rect m4 [expr {$stub - 0.5}] [expr {$low - 0.2}] [expr {$stub + 0.5}] $middle
        via34 $stub $low
        dict lappend points $top_net,$side [list m3 $low $stub]
        if {$plate eq "cmfb"} {
            paint_rect m3 [expr {$x - 0.5}] $middle [expr {$x + 0.5}] [expr {$high + 0.17}]
        } else {
            dict lappend points $plate,$side [list m3 $middle $x]
        }
    }
    dict lappend points cmfb,left [list m3 $high 4]
    dict lappend points cmfb,right [list m3 $high -4]

    # channels, nearest first. The clocks run outermost, past the supplies, because a clock
    # channel beside cmfb, refrn, refrp or vbref moved the output common mode by several mV.
    set order {left {foldn outn inp vbn vbpc ib vbref vbnc cmfb refrn vcm vss vdd phs phsb pha}}
    dict set order right [lmap net [dict get $order left] {
        expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}}]
    set channel {}
    dict for {side nets} $order {
        set k 0
        foreach net $nets {
            set x [expr {($reach + 3.0 + $k * 1.5) * ($side eq "left" ? -1 : 1)}]
            dict set channel $net,$side $x
            set ys {}
            foreach point [dict get $points $net,$side] {
                lassign $point layer y inner
                set half [expr {$layer eq "m3" ? 0.17 : 0.1}]
                paint_rect $layer [expr {min($inner, $x)}] [expr {$y - $half}] [expr {max($inner, $x)}] [expr {$y + $half}]
                if {$layer eq "m2"} {
                    via23 $x $y
                    paint_centred m3 $x $y 0.5 0.5
                }
                via34 $x $y
                lappend ys $y
            }
            set half [expr {$net in {vss vdd} ? 0.5 : 0.2}]
            paint_rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
                [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
            dict set channel_top $net,$side [tcl::mathfunc::max {*}$ys]
            incr k
        }
    }

    set number 1
    foreach {name side} {inp left inn right outp right outn left vcm left phs left pha left ib left vdd left vss left} {
        pin $name m4 [dict get $channel $name,$side] [dict get $channel_top $name,$side] $number
        incr number
    }
    foreach name {vbref cmfb} {
        set x [dict get $channel $name,left]
        set y [dict get $channel_top $name,left]
        box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
        label $name center m4
    }

    save ota_s1
    gds write ota_s1.gds
}

comparator
cap_array_s1
ota_s1
quit -noprompt
