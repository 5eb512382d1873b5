# RULES
set gap 0.6            ;# diffusion to diffusion inside a row
set margin 1.2         ;# device outline to band edge, room for the guard ring
set pitch 0.6          ;# metal2 track pitch
set lane 0.8           ;# metal3 trunk pitch
set halo 0.45          ;# device outline to guard ring
set wire 0.3           ;# metal2 track width

# DRAWING
proc ongrid {v} {expr {round($v * 200.0) / 200.0}}
proc um {v} {format %.3fum [ongrid $v]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    set x [ongrid $x]
    set y [ongrid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc union {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a c d e
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $c)}]
        set x2 [expr {max($x2, $d)}]; set y2 [expr {max($y2, $e)}]
    }
    list $x1 $y1 $x2 $y2
}

# DEVICE TABLE
# Each entry is one drawn unit. A row entry "-" is a dummy of its neighbour's size, with every
# terminal on the body net.
proc dev {name model w l nf drain gate source} {
    set ::device($name) [list $model $w $l $nf $drain $gate $source]
}

proc start {cell} {
    load $cell -silent
    foreach name {track span rowbox} {array unset ::$name}
    set ::risers {}
    set ::trunks {}
    set ::rings {}
    set ::shared {}
    set ::y 0.0
    set ::bottom 0.0
    set ::count 0
}

# CHANNELS
# Tracks are listed top to bottom: nets of the row above first, nets of the row below last.
# A "-" leaves a track empty, to keep two nets apart. Two nets joined by "|" share a track, the
# first on the left, so that an A net and its B twin lie on one line as mirror images.
proc channel {name nets} {
    set y [expr {$::y - 0.7}]
    foreach entry $nets {
        foreach net [split $entry |] {
            if {$net ne "-"} {set ::track($name,$net) $y}
        }
        if {[string match *|* $entry]} {lappend ::shared [list $name {*}[split $entry |]]}
        set y [expr {$y - $::pitch}]
    }
    set ::y [expr {$y + $::pitch - 0.7}]
    set ::bottom $::y
}

proc next {} {set ::y $::bottom}

proc reach {channel net x} {
    if {![info exists ::track($channel,$net)]} {error "no track for $net in $channel"}
    if {[info exists ::span($channel,$net)]} {
        lassign $::span($channel,$net) lo hi
        set ::span($channel,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set ::span($channel,$net) [list $x $x]
    }
    return $::track($channel,$net)
}

proc riser {net x y channel {layer m1}} {lappend ::risers [list $net [ongrid $x] $y $channel $layer]}

# ROWS
# "up" rows face their gates to the channel above and their sources and drains to the one below,
# "down" rows the other way. A row is centred on a given x, or placed left or right of another
# row ({left ROW}, {right ROW}) with room for both guard rings. Its devices share the diffusion
# line on the source-drain side, and the right half is drawn as the mirror image of the left.
proc row {name orient at sdchannel gatechannel names {gap 0}} {
    if {$gap == 0} {set gap $::gap}
    set specs {}
    set last [llength $names]
    for {set i 0} {$i < $last} {incr i} {
        set entry [lindex $names $i]
        if {$entry eq "-"} {
            set neighbour [lindex $names [expr {$i == 0 ? 1 : $i - 1}]]
            lassign $::device($neighbour) model w l
            set body [expr {[string match *pfet* $model] ? "vdd" : "vss"}]
            lappend specs [list dummy $model $w $l 1 $body $body $body]
        } else {
            lappend specs [concat [list $entry] $::device($entry)]
        }
    }

    set pmos [string match *pfet* [lindex $specs 0 1]]
    set outer [expr {$pmos ? 0.31 : 0.13}]
    set inner [expr {$pmos ? 0.5 : 0.44}]
    set contact [expr {$pmos ? 0.32 : 0.275}]
    set well [expr {$pmos ? 0.18 : 0.0}]
    set widest 0
    foreach spec $specs {set widest [expr {max($widest, [lindex $spec 2])}]}
    if {$orient eq "up"} {
        set line [expr {$::y - $::margin - $widest - $inner}]
        set low [expr {$line - $outer - $::margin}]
        set side -1
    } else {
        set line [expr {$::y - $::margin - $outer}]
        set low [expr {$line - $widest - $inner - $::margin}]
        set side 1
    }
    set ::bottom [expr {min($::bottom, $low)}]

    set total [expr {-$gap}]
    foreach spec $specs {
        set total [expr {$total + [lindex $spec 4] * ([lindex $spec 3] + 0.29) + 0.29 + $gap}]
    }
    lassign $at where other
    if {$where eq "left"} {
        set left [ongrid [expr {[lindex $::rowbox($other) 0] - 2 * $::margin - $total - $well}]]
    } elseif {$where eq "right"} {
        set left [ongrid [expr {[lindex $::rowbox($other) 2] + 2 * $::margin + $well}]]
    } else {
        set left [ongrid [expr {$at - $total / 2.0}]]
    }
    set centre [expr {$left + $total / 2.0}]
    set box {}
    foreach spec $specs {
        lassign $spec device model w l nf drain gate source
        set finger [expr {$l + 0.29}]
        set length [expr {$nf * $finger + 0.29}]
        set height [expr {$w + $outer + $inner}]
        set base [expr {$orient eq "up" ? $line - $outer : $line + $outer - $height}]
        box [um [expr {$left - $well}]] [um $base] [um [expr {$left - $well}]] [um $base]
        set instance [format %s_%d $device [incr ::count]]
        magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf $nf guard 0 \
            topc [expr {$orient eq "up"}] botc [expr {$orient eq "down"}]
        lappend box [list [expr {$left - $well}] $base [expr {$left + $length + $well}] [expr {$base + $height}]]

        # terminals, mirrored in the right half of the row
        set flip [expr {$left + $length / 2.0 > $centre ? -1 : 1}]
        if {$flip < 0 && $nf % 2} {lassign [list $source $drain] drain source}
        set far [expr {$line - $side * $w}]
        set bar [expr {$far - $side * $contact}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$left + 0.145 + $k * $finger}]
            riser [expr {$k % 2 ? $source : $drain}] $cx [expr {$line - $side * 0.1}] $sdchannel
        }
        set first [expr {$left + 0.29 + $l / 2.0}]
        set lastbar [expr {$first + ($nf - 1) * $finger}]
        set half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
        if {$nf > 1} {
            rect m1 [expr {$first - $half}] [expr {$bar - 0.115}] [expr {$lastbar + $half}] [expr {$bar + 0.115}]
        }
        if {$device eq "dummy"} {
            # tie the gate bar to both source-drain strips
            rect m1 [expr {$left + 0.03}] [expr {$far + $side * 0.2}] \
                [expr {$left + $length - 0.03}] [expr {$bar - $side * 0.115}]
        } else {
            # gates leave a quarter length off centre, so that facing rows can cross in one channel
            riser $gate [expr {($first + $lastbar) / 2.0 - $flip * $side * $l / 4.0}] $bar $gatechannel
        }
        set left [expr {$left + $length + $gap}]
    }
    set ::rowbox($name) [union $box]
}

# Centre and edges of a row, and trunk lanes counted inwards from its edges
proc centre {name} {
    lassign $::rowbox($name) x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc lanes {name side nets} {
    lassign $::rowbox($name) x1 y1 x2 y2
    set x [expr {$side eq "left" ? $x1 + 0.5 : $x2 - 0.5}]
    foreach net $nets {
        if {$net ne "-"} {trunk $net $x}
        set x [expr {$side eq "left" ? $x + $::lane : $x - $::lane}]
    }
}

# Pairs of trunks mirrored about the centre of a row, the first of each pair on the left
proc pairs {name nets} {
    set x [centre $name]
    set k 1
    foreach {a b} $nets {
        if {$a ne "-"} {trunk $a [expr {$x - $k * $::lane}]}
        if {$b ne "-"} {trunk $b [expr {$x + $k * $::lane}]}
        incr k
    }
}

# GUARD RINGS
# A p+ ring to vss around NMOS groups, an n-well tap ring to vdd around PMOS groups. Metal1 runs
# over the ring with contacts about every 2 um, broken where risers cross it, and the ring is tied
# to its rail at both corners on the side of the channel given.
proc ring {kind rows channel} {
    set boxes {}
    foreach r $rows {lappend boxes $::rowbox($r)}
    lassign [union $boxes] x1 y1 x2 y2
    set x1 [expr {$x1 - $::halo - 0.17}]; set y1 [expr {$y1 - $::halo - 0.17}]
    set x2 [expr {$x2 + $::halo + 0.17}]; set y2 [expr {$y2 + $::halo + 0.17}]
    if {$kind eq "nwell"} {
        set tap nsd; set cut nsc; set net vdd
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    } else {
        set tap psd; set cut psc; set net vss
    }
    set sides [list [list $x1 $y1 $x2 [expr {$y1 + 0.17}]]  [list $x1 [expr {$y2 - 0.17}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1 + 0.17}] $y2]  [list [expr {$x2 - 0.17}] $y1 $x2 $y2]]
    foreach s $sides {
        rect $tap {*}$s
        rect li {*}$s
    }
    foreach {a b c d} [list [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] [expr {$y1 + 0.17}] \
                            [expr {$x1 + 0.3}] [expr {$y2 - 0.17}] [expr {$x2 - 0.3}] $y2 \
                            $x1 [expr {$y1 + 0.3}] [expr {$x1 + 0.17}] [expr {$y2 - 0.3}] \
                            [expr {$x2 - 0.17}] [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]] {
        rect $cut $a $b $c $d
    }
    set cy [expr {$::track($channel,$net) > $y2 ? $y2 - 0.085 : $y1 + 0.085}]
    foreach cx [list [expr {$x1 + 0.085}] [expr {$x2 - 0.085}]] {riser $net $cx $cy $channel}
    lappend ::rings [list $net $sides]
}

# Metal1 and contacts along one side of a ring, skipping the crossings of other nets' risers
proc strap {net side drawn} {
    lassign $side x1 y1 x2 y2
    set across [expr {$x2 - $x1 < $y2 - $y1}]
    set from [expr {$across ? $y1 : $x1}]
    set to [expr {$across ? $y2 : $x2}]
    set cuts {}
    foreach d $drawn {
        lassign $d other x low high layer
        if {$layer ne "m1" || $other eq $net} continue
        if {$x + 0.13 + 0.14 < $x1 - 0.03 || $x - 0.13 - 0.14 > $x2 + 0.03} continue
        if {$high + 0.14 < $y1 || $low - 0.14 > $y2} continue
        lappend cuts [expr {$across ? [list [expr {$low - 0.14}] [expr {$high + 0.14}]] \
                                     : [list [expr {$x - 0.27}] [expr {$x + 0.27}]]}]
    }
    set pieces [list [list $from $to]]
    foreach cut $cuts {
        lassign $cut a b
        set kept {}
        foreach p $pieces {
            lassign $p lo hi
            if {$a > $lo} {lappend kept [list $lo [expr {min($hi, $a)}]]}
            if {$b < $hi} {lappend kept [list [expr {max($lo, $b)}] $hi]}
        }
        set pieces $kept
    }
    # contacts on the short sides keep clear of those in the corners
    set inset [expr {$across ? 0.3 : 0}]
    foreach p $pieces {
        lassign $p lo hi
        set room [expr {$hi - $lo - 2 * $inset - 0.29}]
        if {$hi - $lo < 0.4 || $room < 0} continue
        set count [expr {int($room / 2.0) + 1}]
        for {set k 0} {$k < $count} {incr k} {
            set c [expr {$count > 1 ? $lo + $inset + 0.145 + $k * $room / ($count - 1) : ($lo + $hi) / 2.0}]
            if {$across} {square mcon [expr {$x1 + 0.085}] $c 0.085} else {square mcon $c [expr {$y1 + 0.085}] 0.085}
        }
        if {$across} {
            rect m1 [expr {$x1 - 0.03}] $lo [expr {$x2 + 0.03}] $hi
        } else {
            rect m1 $lo [expr {$y1 - 0.03}] $hi [expr {$y2 + 0.03}]
        }
    }
}

# WIRING
# A trunk joins every track of its net on metal3.
proc trunk {net x} {
    set ys {}
    foreach key [array names ::track *,$net] {
        lappend ys [reach [lindex [split $key ,] 0] $net $x]
    }
    if {[llength $ys] < 2} {error "a trunk for $net, which has one track"}
    set ys [lsort -real $ys]
    lappend ::trunks [list $net [ongrid $x] [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] m3 $ys]
}

proc finish {} {
    set drawn {}
    foreach r $::risers {
        lassign $r net x y channel layer
        set ty [reach $channel $net $x]
        set end [expr {$ty > $y ? $ty + 0.19 : $ty - 0.19}]
        lappend drawn [list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}] $layer $ty]
    }
    set drawn [concat $drawn $::trunks]

    # Crossings of risers and trunks stop the script. Two of one net that would leave a spacing
    # gap are joined instead.
    set clashes {}
    set count [llength $drawn]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drawn $i] net x low high layer
        set width [expr {$layer eq "m1" ? 0.13 : 0.2}]
        set clear [expr {2 * $width + 0.14}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drawn $j] other ox olow ohigh olayer
            if {$olayer ne $layer || abs($ox - $x) >= $clear || $low > $ohigh + 0.14 || $high < $olow - 0.14} continue
            set top [expr {min($high, $ohigh)}]
            set foot [expr {max($low, $olow)}]
            if {$other ne $net || $top - $foot < 0.3} {
                lappend clashes "$net and $other at x = $x and $ox, y $low to $high"
            } elseif {abs($ox - $x) > 2 * $width} {
                rect $layer [expr {min($x, $ox) - $width}] $foot [expr {max($x, $ox) + $width}] $top
                if {[lindex $drawn $i 5] eq [lindex $drawn $j 5]} {lset drawn $j 5 {}}
            }
        }
    }
    if {[llength $clashes]} {error "wires cross: [join $clashes {; }]"}

    foreach d $drawn {
        lassign $d net x low high layer ys
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
            foreach y $ys {square via1 $x $y 0.13}
        } else {
            rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
            foreach y $ys {square via2 $x $y 0.14}
        }
    }
    foreach pair $::shared {
        lassign $pair channel left right
        if {[lindex $::span($channel,$left) 1] + 0.54 > [lindex $::span($channel,$right) 0]} {
            error "$left and $right overlap on their shared track in $channel"
        }
    }
    foreach key [array names ::span] {
        lassign $::span($key) lo hi
        set y $::track($key)
        rect m2 [expr {$lo - 0.2}] [expr {$y - $::wire / 2}] [expr {$hi + 0.2}] [expr {$y + $::wire / 2}]
    }
    foreach ring $::rings {
        lassign $ring net sides
        foreach side $sides {strap $net $side $drawn}
    }
}

# Ports are labelled on their tracks, inner nets that testbenches reach by name likewise.
proc pin {net channel {port 1}} {
    set y $::track($channel,$net)
    set x [lindex $::span($channel,$net) 0]
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal2
    if {$port} {port make}
}

proc save {cell} {
    select top cell
    gds write $::folder/$cell.gds
}

set folder build/layout
file mkdir $folder
