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
# A net named again in a region is a shield, tied past the rows' ends.
proc place_rows {parent rows regions gap_same gap_other track_pitch} {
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
    foreach net [lsort -command {apply {{a b} {upvar chains chains
            expr {abs([lindex [dict get $chains $a] 0]) < abs([lindex [dict get $chains $b] 0]) ? -1 : 1}}}} \
            [dict keys $chains]] {
        lassign [dict get $chains $net] x chain
        set outward [expr {$x < 0 ? -0.8 : 0.8}]
        if {$x >= $row_end} {
            set outward 0.9
        }
        while {abs($x) < 1.55 || [lsearch -exact [lmap other $placed_risers \
                {expr {abs($other - $x) < 0.8}}] 1] >= 0} {
            set x [expr {$x + $outward}]
        }
        lappend placed_risers $x
        foreach low [lrange $chain 1 end] high [lrange $chain 0 end-1] {
            riser $x [track_y $low] [lindex $tracks [lindex [split $low ,] 0] 0] \
                [track_y $high] [lindex $tracks [lindex [split $high ,] 0] 0]
            dict lappend reach $low $x
            dict lappend reach $high $x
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

comparator
quit -noprompt
